lerbias noise density: both gate pins at mid code, 1 kHz to 10 MHz
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/nodeset.spice

vvdd vdd 0 dc {vdd} ac 1
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}

.control
* KLU breaks .noise in this ngspice, so keep the default sparse solver.
set wr_singlescale
set wr_vecnames
setplot const
let total_a = 0
let total_b = 0

* Each noise run leaves a spectrum plot and a totals plot. The spectrum is written from the
* plot named before the run, because the run makes the totals plot the current one.
noise v(gate_a) vvdd dec 20 1k 10meg
let const.total_a = onoise_total
setplot previous
let density_a = onoise_spectrum
wrdata noise_density_a.dat density_a
noise v(gate_b) vvdd dec 20 1k 10meg
let const.total_b = onoise_total
setplot previous
let density_b = onoise_spectrum
wrdata noise_density_b.dat density_b
op
let iref_ua = 1e6 * @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
let noise_a_uvrms = 1e6 * const.total_a
let noise_b_uvrms = 1e6 * const.total_b
print iref_ua noise_a_uvrms noise_b_uvrms
wrdata noise_totals.dat iref_ua noise_a_uvrms noise_b_uvrms
.endc
.end
