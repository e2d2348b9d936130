
* GRID
* Each place reaches the pads on one VDD and one VSS strap of metal4, 20 um wide and
* 1000 um long: 50 squares at the kit's typical 0.047 Ohm/sq is 2.35 Ohm. Both places,
* both rails and both copies use the same strap, fixed for every corner. The pads join
* the bench supply through 1 Ohm on each rail, shared by the two places of a copy. No pad
* inductance is modelled, so the supply is damped by construction.
.param sheet_m4=0.047 strap_length=1000 strap_width=20
.param r_strap={sheet_m4*strap_length/strap_width} r_pad=1

* Bus coupling is its own run on ideal grids: c_couple is a bus wire running beside a route
* for about 200 um at minimum spacing, half at each end of the route's pi section. The grid
* run has the coupling capacitors at zero.
.param c_couple=20f period=20n release=15n edge=30n stop=3u maxstep=2n
.csparam maxstep={maxstep} period={period} release={release} edge={edge} stop={stop}
.csparam c_couple_half={c_couple/2} channels={channels} coupling_run={coupling_run} half_vdd={vdd/2}

* Errors are read over the last whole turn of the counter (64 periods). The decoupled
* line ends take about 1.5 us to settle after the counter starts.
.param start={stop-64*period}
.csparam start={start}

* KLU runs this transient about twice as fast as the default solver; the deck has no .noise.
.options klu

* BENCH SOURCES
* The counter leaves reset before the clock's first rising edge.
vvdd vdd_bench 0 dc {vdd}
vlna lna_drain 0 dc 1.8
vclock clock_src 0 pulse(0 {vdd} {edge} 150p 150p {period/2-150p} {period})
vreset reset_src 0 pwl(0 0 {release} 0 {release+2n} {vdd})

* GRID, PRODUCT
rpad_vdd_current vdd_bench vdd_pad_current {r_pad}
rpad_vss_current vss_pad_current 0 {r_pad}
rgrid_vdd_ref_current vdd_pad_current vdd_ref_current {r_strap}
rgrid_vss_ref_current vss_ref_current vss_pad_current {r_strap}
rgrid_vdd_lna_current vdd_pad_current vdd_lna_current {r_strap}
rgrid_vss_lna_current vss_lna_current vss_pad_current {r_strap}

* GRID, ALTERNATIVE
rpad_vdd_voltage vdd_bench vdd_pad_voltage {r_pad}
rpad_vss_voltage vss_pad_voltage 0 {r_pad}
rgrid_vdd_ref_voltage vdd_pad_voltage vdd_ref_voltage {r_strap}
rgrid_vss_ref_voltage vss_ref_voltage vss_pad_voltage {r_strap}
rgrid_vdd_lna_voltage vdd_pad_voltage vdd_lna_voltage {r_strap}
rgrid_vss_lna_voltage vss_lna_voltage vss_pad_voltage {r_strap}

* COUNTER
* One counter runs on the product's LNA supply. Its supply current is copied into the
* alternative's LNA grid by two current-controlled sources, so both grids carry the same
* aggressor current for the cost of one counter.
rclock clock_src clock 50
rreset reset_src reset 1k
vcounter_vdd vdd_lna_current counter_vdd dc 0
vcounter_vss counter_vss vss_lna_current dc 0
xcounter counter_vdd counter_vss clock reset bus0 bus1 bus2 bus3 bus4 bus5 aggressor_counter
fcounter_vdd vdd_lna_voltage 0 vcounter_vdd 1
fcounter_vss 0 vss_lna_voltage vcounter_vss 1

* PIN CELLS
* One tie cell per copy on the LNA supply gives the high and low levels (mid code, 32).
xtie_current vss_lna_current vss_lna_current vdd_lna_current vdd_lna_current high_current low_current
+ sky130_fd_sc_hd__conb_1
xtie_voltage vss_lna_voltage vss_lna_voltage vdd_lna_voltage vdd_lna_voltage high_voltage low_voltage
+ sky130_fd_sc_hd__conb_1

* PRODUCT, CURRENT ROUTES TO CHANNEL A
* 200 Ohm and 0.2 pF a line as a pi section, each end's half on its own place's VSS
rroute_idac_a idac_a_src_current idac_a_current 200
croute_idac_a_src idac_a_src_current vss_ref_current 0.1p
croute_idac_a idac_a_current vss_lna_current 0.1p
rroute_ibias_a ibias_a_src_current ibias_a_current 200
croute_ibias_a_src ibias_a_src_current vss_ref_current 0.1p
croute_ibias_a ibias_a_current vss_lna_current 0.1p
ccouple_idac_a_src idac_a_src_current bus0 0
ccouple_idac_a idac_a_current bus0 0
ccouple_ibias_a_src ibias_a_src_current bus1 0
ccouple_ibias_a ibias_a_current bus1 0

* PRODUCT, CHANNEL A AT THE LNA
xdec_a_current ibias_a_current idac_a_current vss_lna_current lerbias_decap
xcha_current vdd_lna_current vss_lna_current high_current low_current idac_a_current ibias_a_current
+ high_current low_current low_current low_current low_current low_current gate_a_current lerbias_channel
xstub_a_current gate_a_current lna_drain vss_lna_current lna_stub

* ALTERNATIVE, CHANNEL A BESIDE THE MIRROR
* The mirror's idac output reaches the channel through a bench source of 0 V, which reads
* the reference current of this copy.
vsense_idac_a_voltage idac_a_voltage idac_a_pin_voltage dc 0
xdec_a_voltage ibias_a_voltage idac_a_pin_voltage vss_ref_voltage lerbias_decap
xcha_voltage vdd_ref_voltage vss_ref_voltage high_voltage low_voltage idac_a_pin_voltage ibias_a_voltage
+ high_voltage low_voltage low_voltage low_voltage low_voltage low_voltage gate_a_src_voltage lerbias_channel

* ALTERNATIVE, GATE ROUTE TO THE LNA
rroute_gate_a gate_a_src_voltage gate_a_voltage 200
croute_gate_a_src gate_a_src_voltage vss_ref_voltage 0.1p
croute_gate_a gate_a_voltage vss_lna_voltage 0.1p
ccouple_gate_a_src gate_a_src_voltage bus0 0
ccouple_gate_a gate_a_voltage bus0 0
xstub_a_voltage gate_a_voltage lna_drain vss_lna_voltage lna_stub

* Running-state hints on both cores' labelled nets.
.nodeset v(xcore_current.pbias)={vdd-0.78} v(xcore_current.nbias)=0.61
.nodeset v(xcore_voltage.pbias)={vdd-0.78} v(xcore_voltage.nbias)=0.61

