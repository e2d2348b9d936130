* Six-bit binary counter of sky130_fd_sc_hd cells driving a bus

.subckt aggressor_counter VPWR VGND clock_in reset_b bus0 bus1 bus2 bus3 bus4 bus5

* CLOCK TREE
* One clkbuf_4 drives the six clock pins over 30 fF of wire.
xclock clock_in VGND VGND VPWR VPWR clock sky130_fd_sc_hd__clkbuf_4
cclock clock VGND 30f

* INCREMENT
* Bit 0 toggles every cycle; bit k toggles when bits 0 to k-1 are all high (ripple carry).
xnext0 q0 VGND VGND VPWR VPWR d0 sky130_fd_sc_hd__inv_1
xnext1 q1 q0 VGND VGND VPWR VPWR carry2 d1 sky130_fd_sc_hd__ha_1
xnext2 q2 carry2 VGND VGND VPWR VPWR carry3 d2 sky130_fd_sc_hd__ha_1
xnext3 q3 carry3 VGND VGND VPWR VPWR carry4 d3 sky130_fd_sc_hd__ha_1
xnext4 q4 carry4 VGND VGND VPWR VPWR carry5 d4 sky130_fd_sc_hd__ha_1
xnext5 q5 carry5 VGND VGND VPWR VPWR carry6 d5 sky130_fd_sc_hd__ha_1

* STATE
xflop0 clock d0 reset_b VGND VGND VPWR VPWR q0 sky130_fd_sc_hd__dfrtp_1
xflop1 clock d1 reset_b VGND VGND VPWR VPWR q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clock d2 reset_b VGND VGND VPWR VPWR q2 sky130_fd_sc_hd__dfrtp_1
xflop3 clock d3 reset_b VGND VGND VPWR VPWR q3 sky130_fd_sc_hd__dfrtp_1
xflop4 clock d4 reset_b VGND VGND VPWR VPWR q4 sky130_fd_sc_hd__dfrtp_1
xflop5 clock d5 reset_b VGND VGND VPWR VPWR q5 sky130_fd_sc_hd__dfrtp_1

* LOCAL WIRES
cq0 q0 VGND 5f
cq1 q1 VGND 5f
cq2 q2 VGND 5f
cq3 q3 VGND 5f
cq4 q4 VGND 5f
cq5 q5 VGND 5f

* BUS
* Each bit leaves the block on a buf_2 into about 500 um of wire and a few gate loads (100 fF).
xdrive0 q0 VGND VGND VPWR VPWR bus0 sky130_fd_sc_hd__buf_2
xdrive1 q1 VGND VGND VPWR VPWR bus1 sky130_fd_sc_hd__buf_2
xdrive2 q2 VGND VGND VPWR VPWR bus2 sky130_fd_sc_hd__buf_2
xdrive3 q3 VGND VGND VPWR VPWR bus3 sky130_fd_sc_hd__buf_2
xdrive4 q4 VGND VGND VPWR VPWR bus4 sky130_fd_sc_hd__buf_2
xdrive5 q5 VGND VGND VPWR VPWR bus5 sky130_fd_sc_hd__buf_2
cbus0 bus0 VGND 100f
cbus1 bus1 VGND 100f
cbus2 bus2 VGND 100f
cbus3 bus3 VGND 100f
cbus4 bus4 VGND 100f
cbus5 bus5 VGND 100f

.ends aggressor_counter
