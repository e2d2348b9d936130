lerbias supply rejection: VDD to both gate pins at mid code
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/nodeset.spice

* The high pins (both enables, code bit 5 at mid code) are logic on the same supply, so they
* carry its ripple as well. The harness's code sources get their ac value by alter.
vvdd vdd 0 dc {vdd} ac 1
ven_a en_a_in 0 dc {vdd} ac 1
ven_b en_b_in 0 dc {vdd} ac 1

.control
set wr_singlescale
set wr_vecnames
op
let iref = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
wrdata psrr_op.dat iref
alter vcode_a5 acmag = 1
alter vcode_b5 acmag = 1
ac lin 1 1meg 1meg
let pin_a_re = real(v(gate_a))
let pin_a_im = imag(v(gate_a))
let pin_b_re = real(v(gate_b))
let pin_b_im = imag(v(gate_b))
wrdata psrr.dat pin_a_re pin_a_im pin_b_re pin_b_im
.endc
.end
