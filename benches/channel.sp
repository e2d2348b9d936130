lerbias_channel alone: tap, buffer output and gate at codes 0 and 63 from bench currents
.include spice/lerbias_channel.spice
.include benches/lna_stub.spice

* Bench currents stand in for the mirror outputs (10 uA into the string, 5 uA of buffer
* bias), each through the estimated route from the reference.
vvdd vdd 0 dc {vdd}
ven en_in 0 dc {vdd}
ren en_in en 1k
iidac vdd idac_src dc 10u
iibias vdd ibias_src dc 5u
rroute_idac idac_src idac 200
croute_idac_src idac_src 0 0.1p
croute_idac idac 0 0.1p
rroute_ibias ibias_src ibias 200
croute_ibias_src ibias_src 0 0.1p
croute_ibias ibias 0 0.1p
xcha vdd 0 en idac ibias code5 code4 code3 code2 code1 code0 gate lerbias_channel
xstub gate lna_drain 0 lna_stub
vlna lna_drain 0 dc 1.8

* CODE PINS
vcode5 code5_in 0 dc 0
vcode4 code4_in 0 dc 0
vcode3 code3_in 0 dc 0
vcode2 code2_in 0 dc 0
vcode1 code1_in 0 dc 0
vcode0 code0_in 0 dc 0
rcode5 code5_in code5 1k
rcode4 code4_in code4 1k
rcode3 code3_in code3 1k
rcode2 code2_in code2 1k
rcode1 code1_in code1 1k
rcode0 code0_in code0 1k

.control
set wr_singlescale
let supply = @vvdd[dc]
* wrdata appends one row per code under this header; its first column is the plot's scale.
echo "scale code tap out pin" > channel_ops.dat
set appendwrite
foreach value 0 63
  foreach bit 0 1 2 3 4 5
    let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  op
  let code = $value
  let tap = v(xcha.tap)
  let out = v(xcha.out)
  let pin = v(gate)
  wrdata channel_ops.dat code tap out pin
end
.endc
.end
