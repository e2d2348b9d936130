lerbias start-up: supply ramp, then both channels off and channel A enabled alone
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice

* EVENTS
* Supply ramp 0 to 10 us with both enables high, both low at 50 us, en_a high again t_low later.
* The enable sweep sets t_low (make enable-sweep); the run always ends 40 us after en_a rises.
.param t_ramp=0 t_disable=50u t_low=20u
.param t_enable={t_disable+t_low} t_stop={t_enable+40u}
.csparam t_ramp={t_ramp} t_disable={t_disable} t_enable={t_enable} t_stop={t_stop}
vvdd vdd 0 pwl(0 0 10u {vdd})
ven_a en_a_in 0 pwl(0 0 10u {vdd} {t_disable} {vdd} {t_disable+2n} 0 {t_enable} 0 {t_enable+2n} {vdd})
ven_b en_b_in 0 pwl(0 0 10u {vdd} {t_disable} {vdd} {t_disable+2n} 0)

.control
set wr_singlescale
set wr_vecnames
save @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 20n $&t_stop 0 50n
let iref = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat iref
echo "ramp disable enable stop" > startup_events.dat
echo "$&t_ramp $&t_disable $&t_enable $&t_stop" >> startup_events.dat
.endc
.end
