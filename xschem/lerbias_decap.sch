v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=ibias}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=idac}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VSS}
T {IBIAS} -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 60 0 0 {name=CI[3:0] model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 90 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 60 0 0 {name=CIU[3:0] model=cap_mim_m3_2 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l4 lab=ibias}
T {4 stacked squares of 26.5 um: 10.0 pF with the kit's low-capacitance MIM (1.778 fF/um2), 11.4 pF typical} -20 120 0 0 0.2 0.2 {}
T {IDAC} 520 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=CD[1:0] model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=idac}
C {lab_pin.sym} 620 90 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 860 60 0 0 {name=CDU[1:0] model=cap_mim_m3_2 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 860 90 0 1 {name=l8 lab=idac}
T {2 stacked squares of 26.5 um: 5.0 pF with the low-capacitance MIM, 5.7 pF typical} 520 120 0 0 0.2 0.2 {}
T {each line is the middle metal4, with VSS on the metal3 below and the metal5 above} -20 160 0 0 0.2 0.2 {}
