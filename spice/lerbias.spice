* lerbias: reference, current distribution and two bias channels

.subckt lerbias VDD VSS en_a en_b
+ code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0]
+ code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0]
+ gate_a gate_b

xref VDD VSS en_a en_b pbias nbias lerbias_ref
xmirror VDD VSS en_a en_b pbias nbias idac_a_src ibias_a_src idac_b_src ibias_b_src lerbias_mirror

* CURRENT ROUTES
* Estimated load of each long current line from the quiet corner to its channel:
* 200 Ohm and 0.2 pF, split as a pi section.
rroute_idac_a idac_a_src idac_a 200
croute_idac_a_src idac_a_src VSS 0.1p
croute_idac_a idac_a VSS 0.1p
rroute_ibias_a ibias_a_src ibias_a 200
croute_ibias_a_src ibias_a_src VSS 0.1p
croute_ibias_a ibias_a VSS 0.1p
rroute_idac_b idac_b_src idac_b 200
croute_idac_b_src idac_b_src VSS 0.1p
croute_idac_b idac_b VSS 0.1p
rroute_ibias_b ibias_b_src ibias_b 200
croute_ibias_b_src ibias_b_src VSS 0.1p
croute_ibias_b ibias_b VSS 0.1p

* DECOUPLING AT THE CHANNEL ENDS
* A bus edge coupled onto a current line moves the node that it feeds, and the follower
* rectifies the 25 MHz ripple into a gate shift. Without these capacitors a counter bit with
* 20 fF to each of channel A's lines shifted the gate by 0.4 mV (aggressor bench). 10 pF on
* ibias holds the buffer's tail and sink gates, and 5 pF on the string top holds the tap.
xcdec_ibias_a ibias_a VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
xcdec_idac_a idac_a VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
xcdec_ibias_b ibias_b VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
xcdec_idac_b idac_b VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1

* CHANNELS
xcha VDD VSS en_a idac_a ibias_a code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0] gate_a lerbias_channel
xchb VDD VSS en_b idac_b ibias_b code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0] gate_b lerbias_channel

.ends lerbias
