v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=en_a}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=en_b}
C {ipin.sym} -400 -120 0 0 {name=p11 lab=en_c}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=pbias}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=nbias}
C {opin.sym} -400 -320 0 1 {name=p7 lab=idac_a}
C {opin.sym} -400 -280 0 1 {name=p8 lab=ibias_a}
C {opin.sym} -400 -240 0 1 {name=p9 lab=idac_b}
C {opin.sym} -400 -200 0 1 {name=p10 lab=ibias_b}
C {opin.sym} -400 -80 0 1 {name=p12 lab=idac_c}
C {opin.sym} -400 -40 0 1 {name=p13 lab=ibias_c}
T {CHANNEL A} 0 -750 0 0 0.4 0.4 {}
T {ENABLE} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MIPA
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MINA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {CASCODE BIAS} 400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MBA[1:0]
W=1
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -570 0 1 {name=l9 sig_type=std_logic lab=vcas_a}
C {lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=vcas_a}
C {lab_pin.sym} 420 -630 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {two copies of MB in lerbias_ref, unit V_SD near 0.34 V at tt} 510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MSA[1:0]
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -480 0 1 {name=l13 sig_type=std_logic lab=vcas_a}
C {lab_pin.sym} 380 -450 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 -420 0 1 {name=l15 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 420 -450 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2.5 uA, 1/4 of MN1} 510 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MENA[1:0]
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l17 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 420 -270 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matches MEN in lerbias_ref} 510 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MOFFA
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -120 0 1 {name=l21 sig_type=std_logic lab=vcas_a}
C {lab_pin.sym} 380 -150 0 0 {name=l22 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 420 -180 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak on purpose, a slow turn-off keeps the other channel from a kick through pbias} 510 -160 0 0 0.2 0.2 {}
T {OUTPUTS} 900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MUDA
W=49
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -570 0 1 {name=l25 sig_type=std_logic lab=xd_a}
C {lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -630 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {copy of MP1 in lerbias_ref, 1.5 times the area of 40/8 at the same W/L so that the steps of three channels match} 1010 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=MCDA
W=40
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -420 0 1 {name=l29 sig_type=std_logic lab=cd_a}
C {lab_pin.sym} 880 -450 0 0 {name=l30 sig_type=std_logic lab=vcas_a}
C {lab_pin.sym} 920 -480 0 1 {name=l31 sig_type=std_logic lab=xd_a}
C {lab_pin.sym} 920 -450 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {copy of MC1, weak inversion} 1010 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MSNDA
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l33 sig_type=std_logic lab=idac_a}
C {lab_pin.sym} 880 -300 0 0 {name=l34 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 920 -270 0 1 {name=l35 sig_type=std_logic lab=cd_a}
C {lab_pin.sym} 920 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MSPDA
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -120 0 1 {name=l37 sig_type=std_logic lab=idac_a}
C {lab_pin.sym} 880 -150 0 0 {name=l38 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 920 -180 0 1 {name=l39 sig_type=std_logic lab=cd_a}
C {lab_pin.sym} 920 -150 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {output switch} 1010 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MPDDA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=cd_a}
C {lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 920 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {takes the off cascode leakage to VSS, not to the output} 1010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MUBA
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -570 0 1 {name=l45 sig_type=std_logic lab=xb_a}
C {lab_pin.sym} 1380 -600 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -630 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {half unit, 5 uA} 1510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -450 0 0 {name=MCBA[4:0]
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -420 0 1 {name=l49 sig_type=std_logic lab=cb_a}
C {lab_pin.sym} 1380 -450 0 0 {name=l50 sig_type=std_logic lab=vcas_a}
C {lab_pin.sym} 1420 -480 0 1 {name=l51 sig_type=std_logic lab=xb_a}
C {lab_pin.sym} 1420 -450 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MSNBA
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=l53 sig_type=std_logic lab=ibias_a}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1420 -270 0 1 {name=l55 sig_type=std_logic lab=cb_a}
C {lab_pin.sym} 1420 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=MSPBA
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -120 0 1 {name=l57 sig_type=std_logic lab=ibias_a}
C {lab_pin.sym} 1380 -150 0 0 {name=l58 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 1420 -180 0 1 {name=l59 sig_type=std_logic lab=cb_a}
C {lab_pin.sym} 1420 -150 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MPDBA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 sig_type=std_logic lab=cb_a}
C {lab_pin.sym} 1380 0 0 0 {name=l62 sig_type=std_logic lab=en_a_n}
C {lab_pin.sym} 1420 30 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {CHANNEL B} 2000 -750 0 0 0.4 0.4 {}
T {ENABLE} 2000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MIPB
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -570 0 1 {name=l65 sig_type=std_logic lab=en_b_n}
C {lab_pin.sym} 1980 -600 0 0 {name=l66 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2020 -630 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -450 0 0 {name=MINB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -480 0 1 {name=l69 sig_type=std_logic lab=en_b_n}
C {lab_pin.sym} 1980 -450 0 0 {name=l70 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2020 -420 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -450 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {CASCODE BIAS} 2400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -600 0 0 {name=MBB[1:0]
W=1
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 -570 0 1 {name=l73 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 2380 -600 0 0 {name=l74 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 2420 -630 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {two copies of MB in lerbias_ref, unit V_SD near 0.34 V at tt} 2510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -450 0 0 {name=MSB[1:0]
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -480 0 1 {name=l77 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 2380 -450 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 -420 0 1 {name=l79 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 2420 -450 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {2.5 uA, 1/4 of MN1} 2510 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MENB[1:0]
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -330 0 1 {name=l81 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 2380 -300 0 0 {name=l82 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2420 -270 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {matches MEN in lerbias_ref} 2510 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=MOFFB
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -120 0 1 {name=l85 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 2380 -150 0 0 {name=l86 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2420 -180 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -150 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {weak on purpose, a slow turn-off keeps the other channel from a kick through pbias} 2510 -160 0 0 0.2 0.2 {}
T {OUTPUTS} 2900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -600 0 0 {name=MUDB
W=49
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 -570 0 1 {name=l89 sig_type=std_logic lab=xd_b}
C {lab_pin.sym} 2880 -600 0 0 {name=l90 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2920 -630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {copy of MP1 in lerbias_ref, 1.5 times the area of 40/8 at the same W/L so that the steps of three channels match} 3010 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -450 0 0 {name=MCDB
W=40
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 -420 0 1 {name=l93 sig_type=std_logic lab=cd_b}
C {lab_pin.sym} 2880 -450 0 0 {name=l94 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 2920 -480 0 1 {name=l95 sig_type=std_logic lab=xd_b}
C {lab_pin.sym} 2920 -450 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {copy of MC1, weak inversion} 3010 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=MSNDB
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 -330 0 1 {name=l97 sig_type=std_logic lab=idac_b}
C {lab_pin.sym} 2880 -300 0 0 {name=l98 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2920 -270 0 1 {name=l99 sig_type=std_logic lab=cd_b}
C {lab_pin.sym} 2920 -300 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -150 0 0 {name=MSPDB
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 -120 0 1 {name=l101 sig_type=std_logic lab=idac_b}
C {lab_pin.sym} 2880 -150 0 0 {name=l102 sig_type=std_logic lab=en_b_n}
C {lab_pin.sym} 2920 -180 0 1 {name=l103 sig_type=std_logic lab=cd_b}
C {lab_pin.sym} 2920 -150 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {output switch} 3010 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MPDDB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 -30 0 1 {name=l105 sig_type=std_logic lab=cd_b}
C {lab_pin.sym} 2880 0 0 0 {name=l106 sig_type=std_logic lab=en_b_n}
C {lab_pin.sym} 2920 30 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {takes the off cascode leakage to VSS, not to the output} 3010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -600 0 0 {name=MUBB
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 -570 0 1 {name=l109 sig_type=std_logic lab=xb_b}
C {lab_pin.sym} 3380 -600 0 0 {name=l110 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3420 -630 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {half unit, 5 uA} 3510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -450 0 0 {name=MCBB[4:0]
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 -420 0 1 {name=l113 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 3380 -450 0 0 {name=l114 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 3420 -480 0 1 {name=l115 sig_type=std_logic lab=xb_b}
C {lab_pin.sym} 3420 -450 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=MSNBB
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 -330 0 1 {name=l117 sig_type=std_logic lab=ibias_b}
C {lab_pin.sym} 3380 -300 0 0 {name=l118 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3420 -270 0 1 {name=l119 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 3420 -300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -150 0 0 {name=MSPBB
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3420 -120 0 1 {name=l121 sig_type=std_logic lab=ibias_b}
C {lab_pin.sym} 3380 -150 0 0 {name=l122 sig_type=std_logic lab=en_b_n}
C {lab_pin.sym} 3420 -180 0 1 {name=l123 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 3420 -150 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MPDBB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 -30 0 1 {name=l125 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 3380 0 0 0 {name=l126 sig_type=std_logic lab=en_b_n}
C {lab_pin.sym} 3420 30 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 0 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {CHANNEL C} 4000 -750 0 0 0.4 0.4 {}
T {ENABLE} 4000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=MIPC
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 -570 0 1 {name=l129 sig_type=std_logic lab=en_c_n}
C {lab_pin.sym} 3980 -600 0 0 {name=l130 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 4020 -630 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -450 0 0 {name=MINC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 -480 0 1 {name=l133 sig_type=std_logic lab=en_c_n}
C {lab_pin.sym} 3980 -450 0 0 {name=l134 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 4020 -420 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -450 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {CASCODE BIAS} 4400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -600 0 0 {name=MBC[1:0]
W=1
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4420 -570 0 1 {name=l137 sig_type=std_logic lab=vcas_c}
C {lab_pin.sym} 4380 -600 0 0 {name=l138 sig_type=std_logic lab=vcas_c}
C {lab_pin.sym} 4420 -630 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -600 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {two copies of MB in lerbias_ref, unit V_SD near 0.34 V at tt} 4510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -450 0 0 {name=MSC[1:0]
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -480 0 1 {name=l141 sig_type=std_logic lab=vcas_c}
C {lab_pin.sym} 4380 -450 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4420 -420 0 1 {name=l143 sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 4420 -450 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {2.5 uA, 1/4 of MN1} 4510 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -300 0 0 {name=MENC[1:0]
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -330 0 1 {name=l145 sig_type=std_logic lab=tail_c}
C {lab_pin.sym} 4380 -300 0 0 {name=l146 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 4420 -270 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 -300 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {matches MEN in lerbias_ref} 4510 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -150 0 0 {name=MOFFC
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -120 0 1 {name=l149 sig_type=std_logic lab=vcas_c}
C {lab_pin.sym} 4380 -150 0 0 {name=l150 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 4420 -180 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -150 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {weak on purpose, a slow turn-off keeps the other channel from a kick through pbias} 4510 -160 0 0 0.2 0.2 {}
T {OUTPUTS} 4900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -600 0 0 {name=MUDC
W=49
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4920 -570 0 1 {name=l153 sig_type=std_logic lab=xd_c}
C {lab_pin.sym} 4880 -600 0 0 {name=l154 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4920 -630 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 -600 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {copy of MP1 in lerbias_ref, 1.5 times the area of 40/8 at the same W/L so that the steps of three channels match} 5010 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -450 0 0 {name=MCDC
W=40
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4920 -420 0 1 {name=l157 sig_type=std_logic lab=cd_c}
C {lab_pin.sym} 4880 -450 0 0 {name=l158 sig_type=std_logic lab=vcas_c}
C {lab_pin.sym} 4920 -480 0 1 {name=l159 sig_type=std_logic lab=xd_c}
C {lab_pin.sym} 4920 -450 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {copy of MC1, weak inversion} 5010 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -300 0 0 {name=MSNDC
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4920 -330 0 1 {name=l161 sig_type=std_logic lab=idac_c}
C {lab_pin.sym} 4880 -300 0 0 {name=l162 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 4920 -270 0 1 {name=l163 sig_type=std_logic lab=cd_c}
C {lab_pin.sym} 4920 -300 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -150 0 0 {name=MSPDC
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4920 -120 0 1 {name=l165 sig_type=std_logic lab=idac_c}
C {lab_pin.sym} 4880 -150 0 0 {name=l166 sig_type=std_logic lab=en_c_n}
C {lab_pin.sym} 4920 -180 0 1 {name=l167 sig_type=std_logic lab=cd_c}
C {lab_pin.sym} 4920 -150 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {output switch} 5010 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 0 0 0 {name=MPDDC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4920 -30 0 1 {name=l169 sig_type=std_logic lab=cd_c}
C {lab_pin.sym} 4880 0 0 0 {name=l170 sig_type=std_logic lab=en_c_n}
C {lab_pin.sym} 4920 30 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 0 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {takes the off cascode leakage to VSS, not to the output} 5010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -600 0 0 {name=MUBC
W=20
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 -570 0 1 {name=l173 sig_type=std_logic lab=xb_c}
C {lab_pin.sym} 5380 -600 0 0 {name=l174 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 5420 -630 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5420 -600 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {half unit, 5 uA} 5510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -450 0 0 {name=MCBC[4:0]
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 -420 0 1 {name=l177 sig_type=std_logic lab=cb_c}
C {lab_pin.sym} 5380 -450 0 0 {name=l178 sig_type=std_logic lab=vcas_c}
C {lab_pin.sym} 5420 -480 0 1 {name=l179 sig_type=std_logic lab=xb_c}
C {lab_pin.sym} 5420 -450 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -300 0 0 {name=MSNBC
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 -330 0 1 {name=l181 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 5380 -300 0 0 {name=l182 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 5420 -270 0 1 {name=l183 sig_type=std_logic lab=cb_c}
C {lab_pin.sym} 5420 -300 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -150 0 0 {name=MSPBC
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5420 -120 0 1 {name=l185 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 5380 -150 0 0 {name=l186 sig_type=std_logic lab=en_c_n}
C {lab_pin.sym} 5420 -180 0 1 {name=l187 sig_type=std_logic lab=cb_c}
C {lab_pin.sym} 5420 -150 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MPDBC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 -30 0 1 {name=l189 sig_type=std_logic lab=cb_c}
C {lab_pin.sym} 5380 0 0 0 {name=l190 sig_type=std_logic lab=en_c_n}
C {lab_pin.sym} 5420 30 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l192 sig_type=std_logic lab=VSS}
