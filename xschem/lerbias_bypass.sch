v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=fast}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=in}
C {opin.sym} -300 -140 0 0 {name=p5 lab=gate}
T {FAST INVERTER} -20 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MINVP W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=fast}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=fast_n}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MINVN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=fast_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=fast}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {L = 0.5 um, as the DAC's bit inverters, to cut leakage at the fast corner} 80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 -200 0 0 {name=DANT model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l9 lab=fast}
C {lab_pin.sym} 300 -170 0 1 {name=l10 lab=VSS}
T {antenna diode, 0.45 x 0.45 um: the fast line runs long in metal3 with no driver in the cell} 340 -200 0 0 0.2 0.2 {}
T {SWITCH} -20 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MSN W=6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=in}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=fast}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 20 100 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MSP W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=in}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=fast_n}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=VDD}
T {complementary low-Vt pair: the gate sits near 0.88 V at code 63 at slow, where an NMOS alone is off} 80 0 0 0 0.2 0.2 {}
T {n 6/0.15 and p 12/0.35 keep the pair near 2 kOhm at slow, 1.62 V, -40 C and mid-rail,} 80 20 0 0 0.2 0.2 {}
T {a fifth of the resistor, with channel charge near 0.1 mV on C_f when it opens} 80 40 0 0 0.2 0.2 {}
T {RESISTOR} 500 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RB W=1 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 600 130 0 1 {name=l20 lab=gate}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=VSS}
T {about 10 kOhm: with C_f a time constant near 0.4 us, and a resistive load on the} 660 80 0 0 0.2 0.2 {}
T {buffer output above 400 kHz, well below the follower's crossing} 660 100 0 0 0.2 0.2 {}
