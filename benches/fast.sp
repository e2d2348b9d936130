lerbias fast-start mode: enable at code 63, then code steps 63 to 0 and 0 to 63, each with every fast pin high for its first 40 us
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* EVENTS
* The supply is up throughout and every enable low until t_enable, so the reference starts
* from its off state, as between bursts. The code is 63 at the enable, where the gates travel
* furthest (from VSS), 0 from t_fall and 63 again from t_rise. Every fast pin is high for
* t_hold after each event. Each event has t_window to itself, long enough that a gate left
* drifting at R_f C_f after its fast pin falls is seen before the next event.
.param t_enable=20u t_window=150u t_hold=40u
.param t_fall={t_enable+t_window} t_rise={t_fall+t_window} t_stop={t_rise+t_window}
.csparam t_enable={t_enable} t_fall={t_fall} t_rise={t_rise} t_stop={t_stop} t_hold={t_hold}
vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
ven_b en_b_in 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
ven_c en_c_in 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})

* KLU runs this deck faster than the default solver; it has no .noise.
.options klu

.control
set wr_singlescale
let supply = @vvdd[dc]

* FAST PINS AND CODE STEPS
* The transient reads the PWL and the operating points the dc values, so both are set here.
let enable_end = t_enable + 2e-9
let hold_enable = t_enable + t_hold
let hold_enable_end = hold_enable + 2e-9
let fall_end = t_fall + 2e-9
let hold_fall = t_fall + t_hold
let hold_fall_end = hold_fall + 2e-9
let rise_end = t_rise + 2e-9
let hold_rise = t_rise + t_hold
let hold_rise_end = hold_rise + 2e-9
compose steps values 0 $&supply $&t_fall $&supply $&fall_end 0 $&t_rise 0 $&rise_end $&supply
compose holds values 0 0 $&t_enable 0 $&enable_end $&supply $&hold_enable $&supply $&hold_enable_end 0
+ $&t_fall 0 $&fall_end $&supply $&hold_fall $&supply $&hold_fall_end 0
+ $&t_rise 0 $&rise_end $&supply $&hold_rise $&supply $&hold_rise_end 0
foreach bit 0 1 2 3 4 5
  alter vcode_a$bit pwl = steps
  alter vcode_b$bit pwl = steps
  alter vcode_c$bit pwl = steps
end
alter vfast_a pwl = holds
alter vfast_b pwl = holds
alter vfast_c pwl = holds

* SETTLED LEVELS
* Normal mode (every fast pin low) with every enable high, at codes 63 and 0. Every plot is
* destroyed before each op, so a failed op leaves no vectors and the lets after it are
* errors that void the run. The code is read back from the pins of that op.
echo "scale code iref pin_a pin_b pin_c" > fast_ops.dat
set appendwrite
foreach value 63 0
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
  let pin_a = v(gate_a)
  let pin_b = v(gate_b)
  let pin_c = v(gate_c)
  wrdata fast_ops.dat code iref pin_a pin_b pin_c
end
unset appendwrite

* TRANSIENT
set wr_vecnames
destroy all
save v(gate_a) v(gate_b) v(gate_c) v(xdut.xcha.out) v(en_a) v(fast_a) i(vvdd) v(probe_iref)
tran 20n $&t_stop 0 100n
let iref = v(probe_iref)
let ivdd = i(vvdd)
let enable_a = v(en_a)
let fast_a = v(fast_a)
let out_a = v(xdut.xcha.out)
let pin_a = v(gate_a)
let pin_b = v(gate_b)
let pin_c = v(gate_c)
wrdata fast.dat iref ivdd enable_a fast_a out_a pin_a pin_b pin_c
echo "enable fall rise stop hold" > fast_events.dat
echo "$&t_enable $&t_fall $&t_rise $&t_stop $&t_hold" >> fast_events.dat
.endc
.end
