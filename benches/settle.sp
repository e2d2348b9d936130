lerbias gate settling: power-up at code 0, then full-scale code steps up and down, three channels
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* EVENTS
* Supply ramp from 0 to 10 us at code 0, code 63 from t_rise, code 0 again from t_fall.
.param t_rise=2m t_fall=4m t_stop=6m
.csparam t_rise={t_rise} t_fall={t_fall} t_stop={t_stop} supply={vdd}
vvdd vdd 0 pwl(0 0 10u {vdd})
ven_a en_a_in 0 pwl(0 0 10u {vdd})
ven_b en_b_in 0 pwl(0 0 10u {vdd})
ven_c en_c_in 0 pwl(0 0 10u {vdd})

* KLU runs this deck faster than the default solver; it has no .noise.
.options klu

.control
set wr_singlescale
set wr_vecnames
let rise_end = t_rise + 2e-9
let fall_end = t_fall + 2e-9
compose steps values 0 0 $&t_rise 0 $&rise_end $&supply $&t_fall $&supply $&fall_end 0
foreach bit 0 1 2 3 4 5
  alter vcode_a$bit pwl = steps
  alter vcode_b$bit pwl = steps
  alter vcode_c$bit pwl = steps
end
save v(gate_a) v(gate_b) v(gate_c) v(probe_iref)
tran 100n $&t_stop 0 2u
let iref = v(probe_iref)
let pin_a = v(gate_a)
let pin_b = v(gate_b)
let pin_c = v(gate_c)
wrdata settle.dat iref pin_a pin_b pin_c
echo "rise fall stop" > settle_events.dat
echo "$&t_rise $&t_fall $&t_stop" >> settle_events.dat
.endc
.end
