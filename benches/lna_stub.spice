* LNA stage stub: gate-feed resistor into the gain device, drain on its own supply

.subckt lna_stub gate drain VSS
* 10 kOhm feed, 348 Ohm/sq plus contacts at w = 0.35 um
xfeed gate lna_gate VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 mult=1 m=1
* W = 100 um as 20 fingers of 5 um, junction areas as the kit's symbol fills them
xlna drain lna_gate VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
.ends lna_stub
