lerbias matching: three channels at codes 0 and 63, for mismatch samples
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}
ven_c en_c_in 0 dc {vdd}

.control
set wr_singlescale

* OPERATING POINTS
* wrdata appends one row per code under this header; its first column is the plot's scale.
* Every plot is destroyed before each op, so a failed op leaves no vectors and the lets
* after it are errors that void the run. The code is read back from the pins of that op.
echo "scale code iref tap_a pin_a tap_b pin_b tap_c pin_c" > match_ops.dat
set appendwrite
let supply = @vvdd[dc]
foreach value 0 63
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
  let pin_a = v(gate_a)
  let tap_b = v(xdut.xchb.tap)
  let pin_b = v(gate_b)
  let tap_c = v(xdut.xchc.tap)
  let pin_c = v(gate_c)
  wrdata match_ops.dat code iref tap_a pin_a tap_b pin_b tap_c pin_c
end
.endc
.end
