lerbias start-up: supply ramp, then every channel off and each of A and C enabled alone
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* EVENTS
* Supply ramp 0 to 10 us with every enable high, all low at 40 us, en_a high alone t_low later
* for 25 us, then all low again and en_c high alone t_low after that. The enable sweep sets
* t_low (make enable-sweep); each start from an enable is followed for 25 us.
* The run is kept short because the planted start-up fault reruns it at every corner in CI.
.param t_ramp=0 t_disable=40u t_low=10u
.param t_enable_a={t_disable+t_low} t_disable_a={t_enable_a+25u}
.param t_enable_c={t_disable_a+t_low} t_stop={t_enable_c+25u}
.csparam t_ramp={t_ramp} t_disable={t_disable} t_enable_a={t_enable_a} t_disable_a={t_disable_a}
.csparam t_enable_c={t_enable_c} t_stop={t_stop}
vvdd vdd 0 pwl(0 0 10u {vdd})
ven_a en_a_in 0 pwl(0 0 10u {vdd} {t_disable} {vdd} {t_disable+2n} 0 {t_enable_a} 0 {t_enable_a+2n} {vdd}
+ {t_disable_a} {vdd} {t_disable_a+2n} 0)
ven_b en_b_in 0 pwl(0 0 10u {vdd} {t_disable} {vdd} {t_disable+2n} 0)
ven_c en_c_in 0 pwl(0 0 10u {vdd} {t_disable} {vdd} {t_disable+2n} 0 {t_enable_c} 0 {t_enable_c+2n} {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(probe_rs) v(probe_iref)
tran 20n $&t_stop 0 50n
let drop = v(probe_rs)
let iref = v(probe_iref)
wrdata startup.dat drop iref
echo "ramp disable enable_a disable_a enable_c stop" > startup_events.dat
echo "$&t_ramp $&t_disable $&t_enable_a $&t_disable_a $&t_enable_c $&t_stop" >> startup_events.dat
.endc
.end
