lerbias enables: off state, channel A alone and with the others, and B and C toggled while A runs
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
* en_b pulses high from 10 us to 60 us, en_c from 80 us to 130 us, both from 150 us to 200 us
ven_b en_b_in 0 dc 0 pwl(0 0 10u 0 10.002u {vdd} 60u {vdd} 60.002u 0
+ 150u 0 150.002u {vdd} 200u {vdd} 200.002u 0)
ven_c en_c_in 0 dc 0 pwl(0 0 80u 0 80.002u {vdd} 130u {vdd} 130.002u 0
+ 150u 0 150.002u {vdd} 200u {vdd} 200.002u 0)

.control
set wr_singlescale
let supply = @vvdd[dc]
compose states_a values 0 1 1 1 1 0 1
compose states_b values 0 0 1 0 1 0 0
compose states_c values 0 0 0 1 1 0 0
compose fast_states_a values 0 0 0 0 0 1 0
compose fast_states_b values 0 0 0 0 0 1 1
compose fast_states_c values 0 0 0 0 0 1 1

* OPERATING POINTS
* Every channel off, A alone, A with B, A with C and all three on, with every fast pin low;
* then every channel off with every fast pin high, and A alone with fast_b and fast_c high.
* wrdata appends one row per point under this header; its first column is the plot's scale.
* Every plot is destroyed before each op, so a failed op leaves no vectors and the lets
* after it are errors that void the run. The reference probe reads channel A's route, so
* it is 0 in the off state.
echo "scale enable_a enable_b enable_c fast_a fast_b fast_c ivdd pin_a pin_b pin_c iref" > enable_ops.dat
set appendwrite
let k = 0
while k < 7
  let level_a = const.states_a[const.k] * const.supply
  let level_b = const.states_b[const.k] * const.supply
  let level_c = const.states_c[const.k] * const.supply
  let fast_level_a = const.fast_states_a[const.k] * const.supply
  let fast_level_b = const.fast_states_b[const.k] * const.supply
  let fast_level_c = const.fast_states_c[const.k] * const.supply
  alter ven_a dc = $&level_a
  alter ven_b dc = $&level_b
  alter ven_c dc = $&level_c
  alter vfast_a dc = $&fast_level_a
  alter vfast_b dc = $&fast_level_b
  alter vfast_c dc = $&fast_level_c
  destroy all
  op
  let enable_a = const.states_a[const.k]
  let enable_b = const.states_b[const.k]
  let enable_c = const.states_c[const.k]
  let fast_a = const.fast_states_a[const.k]
  let fast_b = const.fast_states_b[const.k]
  let fast_c = const.fast_states_c[const.k]
  let ivdd = i(vvdd)
  let pin_a = v(gate_a)
  let pin_b = v(gate_b)
  let pin_c = v(gate_c)
  let iref = v(probe_iref)
  wrdata enable_ops.dat enable_a enable_b enable_c fast_a fast_b fast_c ivdd pin_a pin_b pin_c iref
  let const.k = const.k + 1
end

* EN_B AND EN_C PULSES WITH A RUNNING
unset appendwrite
set wr_vecnames
alter ven_a dc = $&supply
alter ven_b dc = 0
alter ven_c dc = 0
alter vfast_a dc = 0
alter vfast_b dc = 0
alter vfast_c dc = 0
save v(gate_a) v(xdut.xcha.out)
tran 20n 240u 0 100n
let pin_a = v(gate_a)
let out_a = v(xdut.xcha.out)
wrdata enable.dat pin_a out_a
.endc
.end
