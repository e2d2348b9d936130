lerbias step against temperature: operating points at codes 0 and 63
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}
ven_c en_c_in 0 dc {vdd}

* The diode device's gm is the slope of the core current against nbias, from two operating
* points with VDD moved by +-dv. The current's change is read as the relative change of the
* drop across R_s, because the mirror's copy follows VDD a little differently from the core.
* The copy reads 5% under the device's gm at tt, the drop within 1.5% from -40 to 85 C.
.csparam dv=25m

.control
set wr_singlescale

* Spot figures are kept in the constants plot, where they outlive the operating points.
setplot const
let pin_a_0 = 0
let pin_a_63 = 0
let pin_b_0 = 0
let pin_b_63 = 0
let pin_c_0 = 0
let pin_c_63 = 0
let iref = 0
let drop = 0
let nbias_high = 0
let nbias_low = 0
let drop_high = 0
let drop_low = 0

echo "scale code iref gm_ref drop pin_a pin_b pin_c" > step_temperature.dat
set appendwrite
let supply = @vvdd[dc]
foreach value 0 63
  foreach bit 0 1 2 3 4 5
    let level = const.supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
    alter vcode_a$bit dc = $&level
    alter vcode_b$bit dc = $&level
    alter vcode_c$bit dc = $&level
  end
  let high = const.supply + const.dv
  alter vvdd dc = $&high
  op
  let const.nbias_high = v(probe_nbias)
  let const.drop_high = v(probe_rs)
  let low = const.supply - const.dv
  alter vvdd dc = $&low
  op
  let const.nbias_low = v(probe_nbias)
  let const.drop_low = v(probe_rs)
  alter vvdd dc = $&const.supply
  op
  let code = $value
  let iref = v(probe_iref)
  let drop = v(probe_rs)
  let gm_ref = iref * (const.drop_high - const.drop_low) / drop / (const.nbias_high - const.nbias_low)
  let pin_a = v(gate_a)
  let pin_b = v(gate_b)
  let pin_c = v(gate_c)
  wrdata step_temperature.dat code iref gm_ref drop pin_a pin_b pin_c
  let const.pin_a_$value = pin_a
  let const.pin_b_$value = pin_b
  let const.pin_c_$value = pin_c
  let const.iref = iref
  let const.drop = drop
end

* SPOT FIGURES
setplot const
let lsb_a_mv = 1e3 * (pin_a_63 - pin_a_0) / 63
let lsb_b_mv = 1e3 * (pin_b_63 - pin_b_0) / 63
let lsb_c_mv = 1e3 * (pin_c_63 - pin_c_0) / 63
let iref_ua = 1e6 * iref
let drop_mv = 1e3 * drop
print lsb_a_mv lsb_b_mv lsb_c_mv iref_ua drop_mv
.endc
.end
