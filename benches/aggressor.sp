lerbias aggressor: counter toggling on the shared supply, reference sent as a current and as a gate voltage
.include spice/lerbias_channel.spice
.include benches/lna_stub.spice
.include benches/aggressor_top.spice
.include benches/aggressor_counter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Two copies of lerbias, identical but for how the reference reaches channel A, share one
* counter and one supply node fed from the bench supply through 1 Ohm. Both see the same
* supply ripple and the same bus edges.
* c_couple is a bus wire running beside a route for about 200 um at minimum metal spacing,
* one tenth of the route's own 0.2 pF.
.param c_couple=20f period=20n release=15n edge=30n stop=3u maxstep=2n
.csparam maxstep={maxstep} period={period} release={release} edge={edge} stop={stop}

* Ripple is read over the last whole turn of the counter (64 periods). The run lasts 3 us
* because the decoupled line ends take about 1.5 us to settle after the counter starts, and an
* earlier window reads that settling as a shift. The gate-voltage lines settle more slowly, so
* their figures still hold some of it.
.param start={stop-64*period}
.csparam start={start}

* KLU runs this transient about twice as fast as the default solver; the deck has no .noise.
.options klu

* BENCH SOURCES
* The counter leaves reset before the clock's first rising edge.
vvdd vdd_bench 0 dc {vdd}
vhigh high 0 dc {vdd}
vlow low 0 dc 0
vlna lna_drain 0 dc 1.8
vclock clock_src 0 pulse(0 {vdd} {edge} 150p 150p {period/2-150p} {period})
vreset reset_src 0 pwl(0 0 {release} 0 {release+2n} {vdd})

* SHARED SUPPLY AND COUNTER
rsupply vdd_bench vdd 1
rclock clock_src clock 50
rreset reset_src reset 1k
xcounter vdd 0 clock reset bus0 bus1 bus2 bus3 bus4 bus5 aggressor_counter

* REFERENCE SENT AS A CURRENT
xpins_current high low ea_current eb_current
+ ca5_current ca4_current ca3_current ca2_current ca1_current ca0_current
+ cb5_current cb4_current cb3_current cb2_current cb1_current cb0_current aggressor_pins
xcurrent vdd 0 ea_current eb_current
+ ca5_current ca4_current ca3_current ca2_current ca1_current ca0_current
+ cb5_current cb4_current cb3_current cb2_current cb1_current cb0_current
+ gate_current gate_b_current bus0 bus1 aggressor_current c_couple={c_couple}
xstub_a_current gate_current lna_drain 0 lna_stub
xstub_b_current gate_b_current lna_drain 0 lna_stub

* REFERENCE SENT AS A GATE VOLTAGE
xpins_voltage high low ea_voltage eb_voltage
+ ca5_voltage ca4_voltage ca3_voltage ca2_voltage ca1_voltage ca0_voltage
+ cb5_voltage cb4_voltage cb3_voltage cb2_voltage cb1_voltage cb0_voltage aggressor_pins
xvoltage vdd 0 ea_voltage eb_voltage
+ ca5_voltage ca4_voltage ca3_voltage ca2_voltage ca1_voltage ca0_voltage
+ cb5_voltage cb4_voltage cb3_voltage cb2_voltage cb1_voltage cb0_voltage
+ gate_voltage gate_b_voltage bus0 bus1 aggressor_voltage c_couple={c_couple}
xstub_a_voltage gate_voltage lna_drain 0 lna_stub
xstub_b_voltage gate_b_voltage lna_drain 0 lna_stub

* Running-state hints for both references
.nodeset v(xcurrent.pbias)={vdd-0.78} v(xcurrent.nbias)=0.61 v(xcurrent.xref.vcas)={vdd-0.88} v(xcurrent.xref.source)=0.08
.nodeset v(xvoltage.pbias)={vdd-0.78} v(xvoltage.nbias)=0.61 v(xvoltage.xref.vcas)={vdd-0.88} v(xvoltage.xref.source)=0.08

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* The counter is held in reset here, so every latch has one solution.
op
let iref_current = @m.xcurrent.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref_voltage = @m.xvoltage.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
let gate_current = v(gate_current)
let gate_voltage = v(gate_voltage)
let out_current = v(xcurrent.xcha.out)
let out_voltage = v(xvoltage.xcha.out)
let vdd_shared = v(vdd)
wrdata aggressor_op.dat iref_current iref_voltage gate_current gate_voltage out_current out_voltage vdd_shared

* TRANSIENT FROM THE OPERATING POINT
* Steps are capped at 2 ns between the counter's edges, which moves the gate pins by less than
* 2 nV against a 1 ns cap. The solver's own points are written.
save v(gate_current) v(gate_voltage) v(vdd) v(xcurrent.xcha.out) v(xvoltage.xcha.out)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5)
tran 10p $&stop 0 $&maxstep
let half = @vhigh[dc] / 2
let count = 0 * time
foreach bit 0 1 2 3 4 5
  let count = count + 2^$bit * (v(bus$bit) gt half)
end
let gate_current = v(gate_current)
let gate_voltage = v(gate_voltage)
let vdd_shared = v(vdd)
let out_current = v(xcurrent.xcha.out)
let out_voltage = v(xvoltage.xcha.out)
wrdata aggressor.dat gate_current gate_voltage out_current out_voltage vdd_shared count
echo "period release edge start stop bits" > aggressor_events.dat
echo "$&period $&release $&edge $&start $&stop 6" >> aggressor_events.dat
.endc
.end
