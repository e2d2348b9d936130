lerbias noise density: the three gate pins at mid code, 1 kHz to 10 MHz
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd} ac 1
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}
ven_c en_c_in 0 dc {vdd}

.control
* KLU breaks .noise in this ngspice, so keep the default sparse solver.
set wr_singlescale
set wr_vecnames
setplot const
let total_a = 0
let total_b = 0
let total_c = 0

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
noise v(gate_c) vvdd dec 20 1k 10meg
let const.total_c = onoise_total
setplot previous
let density_c = onoise_spectrum
wrdata noise_density_c.dat density_c
op
let iref_ua = 1e6 * v(probe_iref)
let noise_a_uvrms = 1e6 * const.total_a
let noise_b_uvrms = 1e6 * const.total_b
let noise_c_uvrms = 1e6 * const.total_c
print iref_ua noise_a_uvrms noise_b_uvrms noise_c_uvrms
wrdata noise_totals.dat iref_ua noise_a_uvrms noise_b_uvrms noise_c_uvrms
.endc
.end
