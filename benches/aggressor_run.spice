.control
set wr_singlescale
set wr_vecnames
if $&channels = 2
  set channel_list = ( a b )
else
  set channel_list = ( a )
end
set grid_resistors = ( rpad_vdd rpad_vss rgrid_vdd_ref rgrid_vss_ref rgrid_vdd_lna rgrid_vss_lna )
set couplings = ( ccouple_idac_a_src ccouple_idac_a ccouple_ibias_a_src ccouple_ibias_a ccouple_gate_a_src ccouple_gate_a )
if $&channels = 2
  set couplings = ( $couplings ccouple_idac_b_src ccouple_idac_b ccouple_ibias_b_src ccouple_ibias_b ccouple_gate_b_src ccouple_gate_b )
end

* Gate-source voltage of each stub, buffer output against the stub's VSS, and the ground
* difference between the two places
let iref_current = 0
let iref_voltage = 0

* OPERATING POINT ON THE GRID
* The counter is held in reset here, so every latch has one solution.
op
let iref_current = @m.xref_current.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref_voltage = @m.xref_voltage.xmn1.msky130_fd_pr__nfet_01v8[id]
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( iref_current iref_voltage ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} )
  end
end
wrdata aggressor_grid_op.dat $columns

* TRANSIENT ON THE GRID
* Steps are capped at 2 ns between the counter's edges. The solver's own points are written.
save v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5)
+ v(vss_lna_current) v(vss_ref_current) v(vss_lna_voltage) v(vss_ref_voltage)
+ v(xstub_a_current.lna_gate) v(xstub_a_voltage.lna_gate) v(xcha_current.out) v(xcha_voltage.out)
if $&channels = 2
  save v(xstub_b_current.lna_gate) v(xstub_b_voltage.lna_gate) v(xchb_current.out) v(xchb_voltage.out)
end
tran 10p $&stop 0 $&maxstep
let half = @vvdd[dc] / 2
let count = 0 * time
foreach bit 0 1 2 3 4 5
  let count = count + 2^$bit * ((v(bus$bit) - v(vss_lna_current)) gt half)
end
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( count ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} )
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
let iref_current = @m.xref_current.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref_voltage = @m.xref_voltage.xmn1.msky130_fd_pr__nfet_01v8[id]
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( iref_current iref_voltage ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} )
  end
end
wrdata aggressor_ideal_op.dat $columns

* TRANSIENT WITH BUS COUPLING ON IDEAL GRIDS
foreach capacitor $couplings
  alter $capacitor = $&c_couple
end
tran 10p $&stop 0 $&maxstep
let count = 0 * time
foreach bit 0 1 2 3 4 5
  let count = count + 2^$bit * ((v(bus$bit) - v(vss_lna_current)) gt half)
end
let ground_current = v(vss_lna_current) - v(vss_ref_current)
let ground_voltage = v(vss_lna_voltage) - v(vss_ref_voltage)
set columns = ( count ground_current ground_voltage )
foreach channel $channel_list
  foreach copy current voltage
    let gs_{$channel}_{$copy} = v(xstub_{$channel}_{$copy}.lna_gate) - v(vss_lna_{$copy})
    let out_{$channel}_{$copy} = v(xch{$channel}_{$copy}.out) - v(vss_lna_{$copy})
    set columns = ( $columns gs_{$channel}_{$copy} out_{$channel}_{$copy} )
  end
end
wrdata aggressor_coupling.dat $columns

echo "period release edge start stop bits channels" > aggressor_events.dat
echo "$&period $&release $&edge $&start $&stop 6 $&channels" >> aggressor_events.dat
.endc
