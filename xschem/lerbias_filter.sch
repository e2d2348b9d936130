v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} -100 -100 0 0 {name=p2 lab=gate}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VSS}
T {RESISTOR} -220 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=RF[15:0] W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=in,r[15:1]}
C {lab_pin.sym} 0 90 0 1 {name=l2 lab=r[15:1],gate}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=VSS}
T {16 strips of about 250 kOhm, 4 MOhm in series} -80 110 0 0 0.2 0.2 {}
T {CAPACITOR} 420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 60 0 0 {name=CF[15:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=gate}
C {lab_pin.sym} 520 90 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 760 60 0 0 {name=CFU[15:0] model=cap_mim_m3_2 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 760 90 0 1 {name=l7 lab=gate}
T {16 stacked squares of about 2.54 pF, 40 pF} 440 110 0 0 0.2 0.2 {}
T {upper half of each square: VSS on metal5 shields the gate from above} 700 130 0 0 0.2 0.2 {}
