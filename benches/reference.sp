lerbias reference: power-up of the whole circuit at mid code
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice

* 10 us supply ramp, enables tied high through their drivers
vvdd vdd 0 pwl(0 0 10u {vdd})
ven_a en_a_in 0 pwl(0 0 10u {vdd})
ven_b en_b_in 0 pwl(0 0 10u {vdd})

.control
set wr_singlescale
set wr_vecnames
save @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xminj.msky130_fd_pr__pfet_01v8[id]
tran 20n 80u 0 100n
let iref = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
let iinj = @m.xdut.xref.xminj.msky130_fd_pr__pfet_01v8[id]
wrdata reference.dat iref iinj
.endc
.end
