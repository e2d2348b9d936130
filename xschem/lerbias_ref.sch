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
C {ipin.sym} -400 -320 0 0 {name=p7 lab=en_c}
C {opin.sym} -400 -400 0 1 {name=p5 lab=pbias}
C {opin.sym} -400 -360 0 1 {name=p6 lab=nbias}
C {opin.sym} -400 -280 0 1 {name=p8 lab=vcas}
C {opin.sym} -400 -240 0 1 {name=p9 lab=ncas}
C {opin.sym} -400 -200 0 1 {name=p10 lab=source}
C {opin.sym} -400 -160 0 1 {name=p11 lab=kick_n}
T {BETA MULTIPLIER CORE} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MP1
W=49
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit, same as the idac outputs in lerbias_mirror, which are sized for step matching} 110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MC1
W=40
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -420 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -480 0 1 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, weak inversion} 110 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1
W=40
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {moderate inversion, low 1/f} 110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MP2
W=49
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -570 0 1 {name=l13 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 -600 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {same unit as MP1, so the core stays 1:1 with every output} 510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MC2
W=40
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -420 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -450 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 -480 0 1 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 -450 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MN2[7:0]
W=40
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 -270 0 1 {name=l23 sig_type=std_logic lab=source}
C {lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {K = 8} 510 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -150 0 0 {name=RS
W=1.41
L=34.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -180 0 1 {name=l25 sig_type=std_logic lab=source}
C {lab_pin.sym} 420 -120 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -150 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {R_s about 8.2 kOhm, I R_s about 82 mV at tt} 460 -160 0 0 0.2 0.2 {}
T {CASCODE BIAS} 800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MB
W=1
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -570 0 1 {name=l28 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 780 -600 0 0 {name=l29 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 -630 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {same unit as MBA, MBB and MBC in lerbias_mirror; L 6 puts the PMOS units near 0.27 V of V_SD at slow, where I_ref no longer follows VDD} 910 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MS
W=5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -480 0 1 {name=l32 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 780 -450 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 -420 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -450 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {1.25 uA, 1/8 of MN1} 910 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MEN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -300 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -270 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {matches the channel switch in lerbias_mirror} 910 -310 0 0 0.2 0.2 {}
T {ENABLE LOGIC} 1200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MPA
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -570 0 1 {name=l40 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1180 -600 0 0 {name=l41 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1220 -630 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -600 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MPB
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -420 0 1 {name=l44 sig_type=std_logic lab=nor_low}
C {lab_pin.sym} 1180 -450 0 0 {name=l45 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 -480 0 1 {name=l46 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1220 -450 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1220 -270 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MNB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -180 0 1 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 -150 0 0 {name=l53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 -120 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPE
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -570 0 1 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 -600 0 0 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -630 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -600 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -450 0 0 {name=MNE
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -480 0 1 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 -450 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -420 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -450 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {POWER-DOWN CLAMPS} 1600 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MCP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -220 0 1 {name=l64 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -250 0 0 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 -280 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -250 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MCN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 1 {name=l68 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 -100 0 0 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -70 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=MCV
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 80 0 1 {name=l72 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1580 50 0 0 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 20 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 50 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {turns the cascodes off to cut leakage} 1710 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPC
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l105 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 0 0 0 {name=l106 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 1220 -30 0 1 {name=l107 sig_type=std_logic lab=nor_low}
C {lab_pin.sym} 1220 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 120 0 1 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 150 0 0 {name=l111 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 1220 180 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {LINE REGULATION} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNC2
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l201 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 400 0 0 {name=l202 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 430 0 1 {name=l203 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 400 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {holds MN2's drain near 0.3 V, so I_ref no longer follows VDD} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPN
W=12.25
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l206 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 430 0 1 {name=l207 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 420 400 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {1/4 of MP2, 2.5 uA into the cascode-gate diode} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNN
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l209 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 780 400 0 0 {name=l210 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 430 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {narrow and long: ncas near 1 V, MNC2 saturated at 1.62 V, -40 C, ss} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MCNC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l213 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1180 400 0 0 {name=l214 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 430 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {holds the cascode gate at VSS while disabled} 1310 390 0 0 0.2 0.2 {}
T {START-UP} 2000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=MSP
W=24.5
L=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -630 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -600 0 0 {name=l218 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -570 0 1 {name=l219 sig_type=std_logic lab=sense_source}
C {lab_pin.sym} 2020 -600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {1/2 of MP2, with MSC a copy of the MP2 branch: sense rises only on that branch's current} 2110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -450 0 0 {name=MSU
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -480 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -450 0 0 {name=l222 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -420 0 1 {name=l223 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2020 -450 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {holds sense high while disabled, so no kick} 2110 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MSL0
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -280 0 1 {name=l225 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1980 -250 0 0 {name=l226 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -220 0 1 {name=l227 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 2020 -250 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {eight in series: 0.7 to 1.8 uA, under half of MSP's running current at every corner (L 20 has no valid ss model)} 2110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MSL1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -280 0 1 {name=l229 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 2380 -250 0 0 {name=l230 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 -220 0 1 {name=l231 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 2420 -250 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MSL2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -280 0 1 {name=l233 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 2780 -250 0 0 {name=l234 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 -220 0 1 {name=l235 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 2820 -250 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=MSL3
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -280 0 1 {name=l237 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 3180 -250 0 0 {name=l238 sig_type=std_logic lab=en}
C {lab_pin.sym} 3220 -220 0 1 {name=l239 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 3220 -250 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -250 0 0 {name=MSL4
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -280 0 1 {name=l241 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 3580 -250 0 0 {name=l242 sig_type=std_logic lab=en}
C {lab_pin.sym} 3620 -220 0 1 {name=l243 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 3620 -250 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -250 0 0 {name=MSL5
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 -280 0 1 {name=l245 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 3980 -250 0 0 {name=l246 sig_type=std_logic lab=en}
C {lab_pin.sym} 4020 -220 0 1 {name=l247 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 4020 -250 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MPK1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -630 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l250 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2420 -570 0 1 {name=l251 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 -600 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -450 0 0 {name=MNK1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -480 0 1 {name=l253 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2380 -450 0 0 {name=l254 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2420 -420 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -450 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MPK
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -630 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -600 0 0 {name=l258 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2820 -570 0 1 {name=l259 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 2820 -600 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -450 0 0 {name=MNK
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -480 0 1 {name=l261 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 2780 -450 0 0 {name=l262 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2820 -420 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -450 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=MINJ
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -630 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -600 0 0 {name=l266 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 3220 -570 0 1 {name=l267 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3220 -600 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {injects into nbias only during the kick} 3310 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -450 0 0 {name=MINJC
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -480 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -450 0 0 {name=l270 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 3220 -420 0 1 {name=l271 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 3220 -450 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {lifts the NMOS cascode gate during the kick} 3310 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MINJV
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -330 0 1 {name=l273 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3180 -300 0 0 {name=l274 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3220 -270 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -300 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {pulls the PMOS cascode gate low during the kick} 3310 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MSC
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l301 sig_type=std_logic lab=sense_source}
C {lab_pin.sym} 1980 0 0 0 {name=l302 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 30 0 1 {name=l303 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2020 0 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {off while the PMOS cascode gate is high, so a floating pbias cannot end the kick} 2110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -250 0 0 {name=MSL6
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -280 0 1 {name=l305 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 4380 -250 0 0 {name=l306 sig_type=std_logic lab=en}
C {lab_pin.sym} 4420 -220 0 1 {name=l307 sig_type=std_logic lab=sl7}
C {lab_pin.sym} 4420 -250 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -250 0 0 {name=MSL7
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 -280 0 1 {name=l309 sig_type=std_logic lab=sl7}
C {lab_pin.sym} 4780 -250 0 0 {name=l310 sig_type=std_logic lab=en}
C {lab_pin.sym} 4820 -220 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 -250 0 1 {name=l312 sig_type=std_logic lab=VSS}
