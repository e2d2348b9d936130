lerbias noise: both gate pins at mid code, integrated from 1 kHz to 10 MHz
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
* Totals are kept in the constants plot, where they outlive the noise plots. The reference
* current is read right after each analysis, while the devices still hold its operating point.
setplot const
let total_a = 0
let total_b = 0
let current_a = 0
let current_b = 0
noise v(gate_a) vvdd dec 20 1k 10meg
let const.total_a = onoise_total
let const.current_a = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
noise v(gate_b) vvdd dec 20 1k 10meg
let const.total_b = onoise_total
let const.current_b = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref_a = const.current_a
let iref_b = const.current_b
let noise_a = const.total_a
let noise_b = const.total_b
wrdata noise.dat iref_a iref_b noise_a noise_b
.endc
.end
