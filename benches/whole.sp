lerbias whole circuit: operating points at eight codes on three channels, then power-up at mid code
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* The dc values serve the operating points, the ramps the power-up. Channel C stays off
* through the power-up, as in the specification's power case, and is enabled at t_enable_c.
.param t_enable_c=60u t_stop=90u
.csparam t_enable_c={t_enable_c} t_stop={t_stop}
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven_a en_a_in 0 dc {vdd} pwl(0 0 10u {vdd})
ven_b en_b_in 0 dc {vdd} pwl(0 0 10u {vdd})
ven_c en_c_in 0 dc {vdd} pwl(0 0 {t_enable_c} 0 {t_enable_c+2n} {vdd})

* KLU runs this deck faster than the default solver; it has no .noise.
.options klu

.control
set wr_singlescale

* OPERATING POINTS
* wrdata appends one row per code under this header; its first column is the plot's scale.
* Every plot is destroyed before each op, so a failed op leaves no vectors and the lets
* after it are errors that void the run. The code is read back from the pins of that op.
echo "scale code iref tap_a out_a pin_a tap_b out_b pin_b tap_c out_c pin_c" > whole_ops.dat
set appendwrite
let supply = @vvdd[dc]
foreach value 0 9 18 27 45 54 63 32
  foreach bit 0 1 2 3 4 5
    let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
    alter vcode_a$bit dc = $&level
    alter vcode_b$bit dc = $&level
    alter vcode_c$bit dc = $&level
  end
  destroy all
  op
  let code = (v(code_a0) + 2 * v(code_a1) + 4 * v(code_a2) + 8 * v(code_a3) + 16 * v(code_a4) + 32 * v(code_a5)) / const.supply
  let iref = v(probe_iref)
  let tap_a = v(xdut.xcha.tap)
  let out_a = v(xdut.xcha.out)
  let pin_a = v(gate_a)
  let tap_b = v(xdut.xchb.tap)
  let out_b = v(xdut.xchb.out)
  let pin_b = v(gate_b)
  let tap_c = v(xdut.xchc.tap)
  let out_c = v(xdut.xchc.out)
  let pin_c = v(gate_c)
  wrdata whole_ops.dat code iref tap_a out_a pin_a tap_b out_b pin_b tap_c out_c pin_c
end

* POWER-UP AT MID CODE
* The code sources' PWL holds mid code.
unset appendwrite
set wr_vecnames
save v(vdd) i(vvdd) v(probe_iref)
tran 20n $&t_stop 0 100n
let vdd = v(vdd)
let ivdd = i(vvdd)
let iref = v(probe_iref)
wrdata whole_power.dat vdd ivdd iref
echo "enable_c stop" > whole_events.dat
echo "$&t_enable_c $&t_stop" >> whole_events.dat
.endc
.end
