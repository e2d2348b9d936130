lerbias reference: power-up of the whole circuit at mid code
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* 10 us supply ramp, enables tied high through their drivers
vvdd vdd 0 pwl(0 0 10u {vdd})
ven_a en_a_in 0 pwl(0 0 10u {vdd})
ven_b en_b_in 0 pwl(0 0 10u {vdd})
ven_c en_c_in 0 pwl(0 0 10u {vdd})

* INJECTOR COPY
* The start-up injector's residue is read from a bench copy of MINJ (same model, W and L) whose
* gate, source and drain are held at the core's kick_n, VDD and nbias. It carries the injector's
* current from labelled nets alone, so the figure survives a drawn core, and it loads nothing.
* Its gate overlap also carries the solver's step-to-step ringing on kick_n (about 30 nA
* either way at slow), which the 10 us mean of the measurement cancels to well under 1 nA.
einjector_gate injector_gate 0 probe_kick 0 1
einjector_source injector_source 0 vdd 0 1
einjector_drain injector_nbias 0 probe_nbias 0 1
vinjector injector_drain injector_nbias 0
xinjector injector_drain injector_gate injector_source injector_source sky130_fd_pr__pfet_01v8
+ L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
save v(probe_iref) i(vinjector)
tran 20n 80u 0 100n
let iref = v(probe_iref)
let iinj = i(vinjector)
wrdata reference.dat iref iinj
.endc
.end
