lerbias supply rejection spectrum: VDD to the three gate pins at mid code, 1 kHz to 100 MHz
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* The high pins (the enables, code bit 5 at mid code) are logic on the same supply, so they
* carry its ripple as well. The harness's code sources get their ac value by alter.
vvdd vdd 0 dc {vdd} ac 1
ven_a en_a_in 0 dc {vdd} ac 1
ven_b en_b_in 0 dc {vdd} ac 1
ven_c en_c_in 0 dc {vdd} ac 1

.control
set wr_singlescale
set wr_vecnames
op
let iref = v(probe_iref)
let iref_ua = 1e6 * iref
print iref_ua
wrdata psrr_sweep_op.dat iref
alter vcode_a5 acmag = 1
alter vcode_b5 acmag = 1
alter vcode_c5 acmag = 1
ac dec 20 1k 100meg
let pin_a_re = real(v(gate_a))
let pin_a_im = imag(v(gate_a))
let pin_b_re = real(v(gate_b))
let pin_b_im = imag(v(gate_b))
let pin_c_re = real(v(gate_c))
let pin_c_im = imag(v(gate_c))
wrdata psrr_sweep.dat pin_a_re pin_a_im pin_b_re pin_b_im pin_c_re pin_c_im

* SPOT FIGURES
let rejection_a = -db(v(gate_a))
let rejection_b = -db(v(gate_b))
let rejection_c = -db(v(gate_c))
meas ac psrr_a_1k_db find rejection_a at=1k
meas ac psrr_a_1meg_db find rejection_a at=1meg
meas ac psrr_b_1meg_db find rejection_b at=1meg
meas ac psrr_c_1meg_db find rejection_c at=1meg
.endc
.end
