lerbias enables: off state, one channel alone, and channel B toggled while A runs
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/nodeset.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
* en_b pulses high from 10 us to 60 us in the transient
ven_b en_b_in 0 dc 0 pwl(0 0 10u 0 10.002u {vdd} 60u {vdd} 60.002u 0)

.control
set wr_singlescale
let supply = @vvdd[dc]
compose states_a values 0 1 1
compose states_b values 0 0 1

* OPERATING POINTS
* wrdata appends one row per point under this header; its first column is the plot's scale.
* Every plot is destroyed before each op, so a failed op leaves no vectors and the lets
* after it are errors that void the run.
echo "scale enable_a enable_b ivdd pin_a pin_b iref" > enable_ops.dat
set appendwrite
let k = 0
while k < 3
  let level_a = const.states_a[const.k] * const.supply
  let level_b = const.states_b[const.k] * const.supply
  alter ven_a dc = $&level_a
  alter ven_b dc = $&level_b
  destroy all
  op
  let enable_a = const.states_a[const.k]
  let enable_b = const.states_b[const.k]
  let ivdd = i(vvdd)
  let pin_a = v(gate_a)
  let pin_b = v(gate_b)
  let iref = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
  wrdata enable_ops.dat enable_a enable_b ivdd pin_a pin_b iref
  let const.k = const.k + 1
end

* EN_B PULSE WITH A RUNNING
unset appendwrite
set wr_vecnames
alter ven_a dc = $&supply
alter ven_b dc = 0
save v(gate_a) v(xdut.xcha.out)
tran 20n 150u 0 100n
let pin_a = v(gate_a)
let out_a = v(xdut.xcha.out)
wrdata enable.dat pin_a out_a
.endc
.end
