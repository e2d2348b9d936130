v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=idac}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=code[5:0]}
C {opin.sym} -300 -140 0 0 {name=p5 lab=tap}
T {STRING} -20 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RU[63:0] W=2.85 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=idac,t[63:1]}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=t[63:0]}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {64 units, 10 uA x 500 Ohm = 5 mV step} 150 -320 0 0 0.2 0.2 {}
T {115 Ohm head + 385 Ohm body, sigma(dR/R) about 1%} 150 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RDUM[3:0] W=2.85 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 0 -120 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=VSS}
T {end dummies, two at each end} 150 -160 0 0 0.2 0.2 {}
T {REPLICA} 900 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MREP W=96 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l7 lab=t[0]}
C {lab_pin.sym} 880 -300 0 0 {name=l8 lab=t[0]}
C {lab_pin.sym} 920 -270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l10 lab=VSS}
T {LNA length, 24 fingers of 4 um keep} 1050 -320 0 0 0.2 0.2 {}
T {the string top under 1.0 V at slow} 1050 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MREPD[1:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 880 -150 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l14 lab=VSS}
T {dummy fingers} 1050 -160 0 0 0.2 0.2 {}
T {BIT INVERTERS} 1700 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MINVP[5:0] W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1680 -300 0 0 {name=l16 lab=code[5:0]}
C {lab_pin.sym} 1720 -270 0 1 {name=l17 lab=code_n[5:0]}
C {lab_pin.sym} 1720 -300 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MINVN[5:0] W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l19 lab=code_n[5:0]}
C {lab_pin.sym} 1680 -200 0 0 {name=l20 lab=code[5:0]}
C {lab_pin.sym} 1720 -170 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1720 -200 0 1 {name=l22 lab=VSS}
T {L = 0.5 um to cut leakage at the fast corner while disabled} 1850 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2100 -120 0 0 {name=DANT[5:0] model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 2100 -150 0 1 {name=l130 lab=code[5:0]}
C {lab_pin.sym} 2100 -90 0 1 {name=l131 lab=VSS}
T {antenna diodes, 0.45 x 0.45 um (area in um2, perim in um): each code line is long metal3 with no driver in the cell} 1850 -200 0 0 0.2 0.2 {}
T {SELECTION TREE, code[0] at the taps, code[5] at the output} -20 -20 0 0 0.4 0.4 {}
T {low-Vt switches stay on for taps near 1.0 V at 1.62 V supply} -20 20 0 0 0.2 0.2 {}
T {n 0.84/0.15 and p 1.5/0.35 keep the path near 160 kOhm at slow} -20 40 0 0 0.2 0.2 {}
T {and the off leakage error under 1 uV at fast} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN1E[31:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l23 lab=t[62:0:2]}
C {lab_pin.sym} -20 150 0 0 {name=l24 lab=code_n[0]}
C {lab_pin.sym} 20 180 0 1 {name=l25 lab=s1[31:0]}
C {lab_pin.sym} 20 150 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MP1E[31:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=s1[31:0]}
C {lab_pin.sym} -20 250 0 0 {name=l28 lab=code[0]}
C {lab_pin.sym} 20 280 0 1 {name=l29 lab=t[62:0:2]}
C {lab_pin.sym} 20 250 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=MN1O[31:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l31 lab=t[63:1:2]}
C {lab_pin.sym} -20 350 0 0 {name=l32 lab=code[0]}
C {lab_pin.sym} 20 380 0 1 {name=l33 lab=s1[31:0]}
C {lab_pin.sym} 20 350 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MP1O[31:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l35 lab=s1[31:0]}
C {lab_pin.sym} -20 450 0 0 {name=l36 lab=code_n[0]}
C {lab_pin.sym} 20 480 0 1 {name=l37 lab=t[63:1:2]}
C {lab_pin.sym} 20 450 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=MN2E[15:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l39 lab=s1[30:0:2]}
C {lab_pin.sym} 380 150 0 0 {name=l40 lab=code_n[1]}
C {lab_pin.sym} 420 180 0 1 {name=l41 lab=s2[15:0]}
C {lab_pin.sym} 420 150 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MP2E[15:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l43 lab=s2[15:0]}
C {lab_pin.sym} 380 250 0 0 {name=l44 lab=code[1]}
C {lab_pin.sym} 420 280 0 1 {name=l45 lab=s1[30:0:2]}
C {lab_pin.sym} 420 250 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=MN2O[15:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l47 lab=s1[31:1:2]}
C {lab_pin.sym} 380 350 0 0 {name=l48 lab=code[1]}
C {lab_pin.sym} 420 380 0 1 {name=l49 lab=s2[15:0]}
C {lab_pin.sym} 420 350 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 450 0 0 {name=MP2O[15:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l51 lab=s2[15:0]}
C {lab_pin.sym} 380 450 0 0 {name=l52 lab=code_n[1]}
C {lab_pin.sym} 420 480 0 1 {name=l53 lab=s1[31:1:2]}
C {lab_pin.sym} 420 450 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 150 0 0 {name=MN3E[7:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l55 lab=s2[14:0:2]}
C {lab_pin.sym} 780 150 0 0 {name=l56 lab=code_n[2]}
C {lab_pin.sym} 820 180 0 1 {name=l57 lab=s3[7:0]}
C {lab_pin.sym} 820 150 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MP3E[7:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l59 lab=s3[7:0]}
C {lab_pin.sym} 780 250 0 0 {name=l60 lab=code[2]}
C {lab_pin.sym} 820 280 0 1 {name=l61 lab=s2[14:0:2]}
C {lab_pin.sym} 820 250 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 350 0 0 {name=MN3O[7:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l63 lab=s2[15:1:2]}
C {lab_pin.sym} 780 350 0 0 {name=l64 lab=code[2]}
C {lab_pin.sym} 820 380 0 1 {name=l65 lab=s3[7:0]}
C {lab_pin.sym} 820 350 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 450 0 0 {name=MP3O[7:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l67 lab=s3[7:0]}
C {lab_pin.sym} 780 450 0 0 {name=l68 lab=code_n[2]}
C {lab_pin.sym} 820 480 0 1 {name=l69 lab=s2[15:1:2]}
C {lab_pin.sym} 820 450 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=MN4E[3:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l71 lab=s3[6:0:2]}
C {lab_pin.sym} 1180 150 0 0 {name=l72 lab=code_n[3]}
C {lab_pin.sym} 1220 180 0 1 {name=l73 lab=s4[3:0]}
C {lab_pin.sym} 1220 150 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MP4E[3:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l75 lab=s4[3:0]}
C {lab_pin.sym} 1180 250 0 0 {name=l76 lab=code[3]}
C {lab_pin.sym} 1220 280 0 1 {name=l77 lab=s3[6:0:2]}
C {lab_pin.sym} 1220 250 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 350 0 0 {name=MN4O[3:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l79 lab=s3[7:1:2]}
C {lab_pin.sym} 1180 350 0 0 {name=l80 lab=code[3]}
C {lab_pin.sym} 1220 380 0 1 {name=l81 lab=s4[3:0]}
C {lab_pin.sym} 1220 350 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=MP4O[3:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l83 lab=s4[3:0]}
C {lab_pin.sym} 1180 450 0 0 {name=l84 lab=code_n[3]}
C {lab_pin.sym} 1220 480 0 1 {name=l85 lab=s3[7:1:2]}
C {lab_pin.sym} 1220 450 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 150 0 0 {name=MN5E[1:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l87 lab=s4[2:0:2]}
C {lab_pin.sym} 1580 150 0 0 {name=l88 lab=code_n[4]}
C {lab_pin.sym} 1620 180 0 1 {name=l89 lab=s5[1:0]}
C {lab_pin.sym} 1620 150 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 250 0 0 {name=MP5E[1:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l91 lab=s5[1:0]}
C {lab_pin.sym} 1580 250 0 0 {name=l92 lab=code[4]}
C {lab_pin.sym} 1620 280 0 1 {name=l93 lab=s4[2:0:2]}
C {lab_pin.sym} 1620 250 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 350 0 0 {name=MN5O[1:0] W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l95 lab=s4[3:1:2]}
C {lab_pin.sym} 1580 350 0 0 {name=l96 lab=code[4]}
C {lab_pin.sym} 1620 380 0 1 {name=l97 lab=s5[1:0]}
C {lab_pin.sym} 1620 350 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 450 0 0 {name=MP5O[1:0] W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l99 lab=s5[1:0]}
C {lab_pin.sym} 1580 450 0 0 {name=l100 lab=code_n[4]}
C {lab_pin.sym} 1620 480 0 1 {name=l101 lab=s4[3:1:2]}
C {lab_pin.sym} 1620 450 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 150 0 0 {name=MN6E W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l103 lab=s5[0]}
C {lab_pin.sym} 1980 150 0 0 {name=l104 lab=code_n[5]}
C {lab_pin.sym} 2020 180 0 1 {name=l105 lab=tap}
C {lab_pin.sym} 2020 150 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=MP6E W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l107 lab=tap}
C {lab_pin.sym} 1980 250 0 0 {name=l108 lab=code[5]}
C {lab_pin.sym} 2020 280 0 1 {name=l109 lab=s5[0]}
C {lab_pin.sym} 2020 250 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 350 0 0 {name=MN6O W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l111 lab=s5[1]}
C {lab_pin.sym} 1980 350 0 0 {name=l112 lab=code[5]}
C {lab_pin.sym} 2020 380 0 1 {name=l113 lab=tap}
C {lab_pin.sym} 2020 350 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 450 0 0 {name=MP6O W=1.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l115 lab=tap}
C {lab_pin.sym} 1980 450 0 0 {name=l116 lab=code_n[5]}
C {lab_pin.sym} 2020 480 0 1 {name=l117 lab=s5[1]}
C {lab_pin.sym} 2020 450 0 1 {name=l118 lab=VDD}
