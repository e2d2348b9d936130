v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -490 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -460 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -430 0 0 {name=p6 lab=inn}
C {opin.sym} -300 -460 0 0 {name=p7 lab=out}
T {ENABLE INVERTER} -420 -320 0 0 0.2 0.2 {}
T {L = 0.5 um to cut leakage while disabled} -420 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -180 0 0 {name=MI2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -210 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -360 -180 0 0 {name=l2 lab=en}
C {lab_pin.sym} -320 -150 0 1 {name=l3 lab=enb}
C {lab_pin.sym} -320 -180 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 -80 0 0 {name=MI1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -110 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -360 -80 0 0 {name=l6 lab=en}
C {lab_pin.sym} -320 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -320 -80 0 1 {name=l8 lab=VSS}
T {BIAS MIRROR} -420 20 0 0 0.2 0.2 {}
T {5 uA units, W/L = 20 keeps the tail saturated near 80 mV} -420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 120 0 0 {name=MB W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 90 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -360 120 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} -320 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -320 120 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 120 0 0 {name=MT[1:0] W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 90 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -180 120 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} -140 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -140 120 0 1 {name=l16 lab=VSS}
T {tail, 10 uA} -50 110 0 0 0.2 0.2 {}
T {INPUT PAIR} -200 -320 0 0 0.2 0.2 {}
T {L = 4 for flicker noise and matching; W = 100 because the inverting gate loads the output (phase margin)} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -60 0 0 {name=MP1 W=100 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 -90 0 1 {name=l17 lab=fold}
C {lab_pin.sym} -200 -60 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -160 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -160 -60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -60 0 0 {name=MP2 W=100 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -90 0 1 {name=l21 lab=first}
C {lab_pin.sym} 0 -60 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 40 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 40 -60 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -180 0 0 {name=ML1 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 -210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -200 -180 0 0 {name=l26 lab=fold}
C {lab_pin.sym} -160 -150 0 1 {name=l27 lab=fold}
C {lab_pin.sym} -160 -180 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -180 0 0 {name=ML2 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 0 -180 0 0 {name=l30 lab=fold}
C {lab_pin.sym} 40 -150 0 1 {name=l31 lab=first}
C {lab_pin.sym} 40 -180 0 1 {name=l32 lab=VDD}
T {lvt load so the pair drains stay above their sources at slow} -200 -280 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 260 -320 0 0 0.2 0.2 {}
T {three load units and three bias units, so the first stage rests balanced} 260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=MO[2:0] W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l33 lab=vdd_out}
C {lab_pin.sym} 280 -180 0 0 {name=l34 lab=first}
C {lab_pin.sym} 320 -150 0 1 {name=l35 lab=out}
C {lab_pin.sym} 320 -180 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MS[2:0] W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l37 lab=out}
C {lab_pin.sym} 280 120 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 320 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l40 lab=VSS}
T {sink, 15 uA} 410 110 0 0 0.2 0.2 {}
T {COMPENSATION} 480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -160 0 0 {name=RZ W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -190 0 1 {name=l41 lab=first}
C {lab_pin.sym} 520 -130 0 1 {name=l42 lab=zero}
C {lab_pin.sym} 500 -160 0 0 {name=l43 lab=VSS}
T {about 14 kOhm, zero near the second pole} 640 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -40 0 0 {name=CC[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l44 lab=zero}
C {lab_pin.sym} 520 -10 0 1 {name=l45 lab=out}
C {sky130_fd_pr/cap_mim_m3_2.sym} 760 -40 0 0 {name=CCU[1:0] model=cap_mim_m3_2 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -70 0 1 {name=l120 lab=out}
C {lab_pin.sym} 760 -10 0 1 {name=l121 lab=zero}
T {5 pF as two stacked squares} 640 -45 0 0 0.2 0.2 {}
T {upper half of each square, drawn over the lower half} 820 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MH W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 280 -420 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 320 -390 0 1 {name=l92 lab=vdd_out}
C {lab_pin.sym} 320 -420 0 1 {name=l93 lab=VDD}
T {standard-threshold header, cuts the lvt output stage's leakage while disabled} 360 -430 0 0 0.2 0.2 {}
T {DISABLE CLAMPS} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=MD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l46 lab=out}
C {lab_pin.sym} 500 140 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 540 170 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 540 140 0 1 {name=l49 lab=VSS}
T {holds out at VSS inside the loop} 600 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -180 0 0 {name=MC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 940 -180 0 0 {name=l51 lab=en}
C {lab_pin.sym} 980 -150 0 1 {name=l52 lab=first}
C {lab_pin.sym} 980 -180 0 1 {name=l53 lab=VDD}
T {turns the output device off} 1040 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l54 lab=ibias}
C {lab_pin.sym} 940 140 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 980 170 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 980 140 0 1 {name=l57 lab=VSS}
T {grounds the bias line} 1040 140 0 0 0.2 0.2 {}
