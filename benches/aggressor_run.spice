.control
set wr_singlescale
set wr_vecnames
set channel_list = ( a )
if $&channels > 1
  set channel_list = ( a b )
end
if $&channels > 2
  set channel_list = ( a b c )
end
set grid_resistors = ( rpad_vdd rpad_vss rgrid_vdd_ref rgrid_vss_ref rgrid_vdd_lna rgrid_vss_lna )
set couplings = ( ccouple_idac_a_src ccouple_idac_a ccouple_ibias_a_src ccouple_ibias_a ccouple_gate_a_src ccouple_gate_a )
if $&channels > 1
  set couplings = ( $couplings ccouple_idac_b_src ccouple_idac_b ccouple_ibias_b_src ccouple_ibias_b ccouple_gate_b_src ccouple_gate_b )
end
if $&channels > 2
  set couplings = ( $couplings ccouple_idac_c_src ccouple_idac_c ccouple_ibias_c_src ccouple_ibias_c ccouple_gate_c_src ccouple_gate_c )
end

* Each stub's gate pin against its VSS (gs), the buffer output against the same VSS (out),
* and the stub device's own gate against its source (device). The device's drain sits on an
* ideal bench supply, so a step of VSS_lna reaches the device's gate through C_gd and the
* 10 kOhm feed whatever drives the pin. The error is therefore read at the pin. Each copy's
* reference current is channel A's idac line, read across the product's route resistor and
* through the alternative's sense source.

* OPERATING POINT ON THE GRID
* The counter is held in reset here, so every latch has one solution.
op
let iref_current = @rroute_idac_a[i]
let iref_voltage = @vsense_idac_a_voltage[i]
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( iref_current iref_voltage ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(gate_{$channel}_{$copy}) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    let device_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} device_{$channel}_{$copy} )
  end
end
wrdata aggressor_grid_op.dat $columns

* TRANSIENT ON THE GRID
* Steps are capped at 2 ns between the counter's edges. The solver's own points are written.
save v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5)
+ v(vss_lna_current) v(vss_ref_current) v(vss_lna_voltage) v(vss_ref_voltage)
+ v(gate_a_current) v(gate_a_voltage) v(xcha_current.out) v(xcha_voltage.out)
+ v(xstub_a_current.lna_gate) v(xstub_a_voltage.lna_gate)
if $&channels > 1
  save v(gate_b_current) v(gate_b_voltage) v(xchb_current.out) v(xchb_voltage.out)
  save v(xstub_b_current.lna_gate) v(xstub_b_voltage.lna_gate)
end
if $&channels > 2
  save v(gate_c_current) v(gate_c_voltage) v(xchc_current.out) v(xchc_voltage.out)
  save v(xstub_c_current.lna_gate) v(xstub_c_voltage.lna_gate)
end
tran 10p $&stop 0 $&maxstep
let count = 0 * time
foreach bit 0 1 2 3 4 5
  let count = count + 2^$bit * ((v(bus$bit) - v(vss_lna_current)) gt $&half_vdd)
end
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( count ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(gate_{$channel}_{$copy}) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    let device_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} device_{$channel}_{$copy} )
  end
end
wrdata aggressor_grid.dat $columns

* OPERATING POINT ON IDEAL GRIDS
* The pads and straps drop to 1 uOhm, the same in both copies.
foreach copy current voltage
  foreach resistor $grid_resistors
    alter {$resistor}_{$copy} = 1u
  end
end
op
let iref_current = @rroute_idac_a[i]
let iref_voltage = @vsense_idac_a_voltage[i]
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( iref_current iref_voltage ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(gate_{$channel}_{$copy}) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    let device_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} device_{$channel}_{$copy} )
  end
end
wrdata aggressor_ideal_op.dat $columns

* TRANSIENT WITH BUS COUPLING ON IDEAL GRIDS
* The aggressor bench in CI leaves this run out (coupling_run=0) to keep its time.
if $&coupling_run = 1
  foreach capacitor $couplings
    alter $capacitor = $&c_couple_half
  end
  tran 10p $&stop 0 $&maxstep
  let count = 0 * time
  foreach bit 0 1 2 3 4 5
    let count = count + 2^$bit * ((v(bus$bit) - v(vss_lna_current)) gt $&half_vdd)
  end
  let ground_current = v(vss_lna_current) - v(vss_ref_current)
  let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
  set columns = ( count ground_current ground_voltage )
  foreach channel $channel_list
    foreach copy current voltage
      let gs_{$channel}_{$copy} = v(gate_{$channel}_{$copy}) - v(vss_lna_{$copy})
      let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
      let device_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
      set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} device_{$channel}_{$copy} )
    end
  end
  wrdata aggressor_coupling.dat $columns
end

echo "period release edge start stop bits channels coupling" > aggressor_events.dat
echo "$&period $&release $&edge $&start $&stop 6 $&channels $&coupling_run" >> aggressor_events.dat
.endc
