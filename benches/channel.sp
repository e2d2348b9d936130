lerbias_channel alone: tap, buffer output and gate at codes 0 and 63 from bench currents
.include spice/lerbias_channel.spice
.include benches/lna_stub.spice
.include benches/channel_pins.spice

xcha vdd 0 en fast idac ibias code5 code4 code3 code2 code1 code0 gate lerbias_channel

* Bench currents stand in for the mirror outputs (10 uA into the string, 5 uA of buffer
* bias), each through the estimated route from the reference. Only operating points run,
* so the channel-end decoupling is left out.
vvdd vdd 0 dc {vdd}
iidac vdd idac_src dc 10u
iibias vdd ibias_src dc 5u

.control
set wr_singlescale
let supply = @vvdd[dc]
* wrdata appends one row per code under this header; its first column is the plot's scale.
* Every plot is destroyed before each op, so a failed op leaves no vectors and the lets
* after it are errors that void the run. The code is read back from the pins of that op.
echo "scale code tap out pin" > channel_ops.dat
set appendwrite
foreach value 0 63
  foreach bit 0 1 2 3 4 5
    let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  destroy all
  op
  let code = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5)) / const.supply
  let tap = v(xcha.tap)
  let out = v(xcha.out)
  let pin = v(gate)
  wrdata channel_ops.dat code tap out pin
end
.endc
.end
