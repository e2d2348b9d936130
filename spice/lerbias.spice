* lerbias: reference, current distribution and three bias channels

* Estimated resistance of each long current line, also read by the benches' reference probe
.param route_ohm=200

.subckt lerbias VDD VSS en_a en_b en_c fast_a fast_b fast_c
+ code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0]
+ code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0]
+ code_c[5] code_c[4] code_c[3] code_c[2] code_c[1] code_c[0]
+ gate_a gate_b gate_c

xcore VDD VSS en_a en_b en_c idac_a_src ibias_a_src idac_b_src ibias_b_src idac_c_src ibias_c_src
+ lerbias_core

* CURRENT ROUTES
* Estimated load of each long current line from the quiet corner to its channel:
* 200 Ohm and 0.2 pF, split as a pi section.
rroute_idac_a idac_a_src idac_a {route_ohm}
croute_idac_a_src idac_a_src VSS 0.1p
croute_idac_a idac_a VSS 0.1p
rroute_ibias_a ibias_a_src ibias_a {route_ohm}
croute_ibias_a_src ibias_a_src VSS 0.1p
croute_ibias_a ibias_a VSS 0.1p
rroute_idac_b idac_b_src idac_b {route_ohm}
croute_idac_b_src idac_b_src VSS 0.1p
croute_idac_b idac_b VSS 0.1p
rroute_ibias_b ibias_b_src ibias_b {route_ohm}
croute_ibias_b_src ibias_b_src VSS 0.1p
croute_ibias_b ibias_b VSS 0.1p
rroute_idac_c idac_c_src idac_c {route_ohm}
croute_idac_c_src idac_c_src VSS 0.1p
croute_idac_c idac_c VSS 0.1p
rroute_ibias_c ibias_c_src ibias_c {route_ohm}
croute_ibias_c_src ibias_c_src VSS 0.1p
croute_ibias_c ibias_c VSS 0.1p

* DECOUPLING AT THE CHANNEL ENDS
xdec_a ibias_a idac_a VSS lerbias_decap
xdec_b ibias_b idac_b VSS lerbias_decap
xdec_c ibias_c idac_c VSS lerbias_decap

* CHANNELS
xcha VDD VSS en_a fast_a idac_a ibias_a code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0] gate_a lerbias_channel
xchb VDD VSS en_b fast_b idac_b ibias_b code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0] gate_b lerbias_channel
xchc VDD VSS en_c fast_c idac_c ibias_c code_c[5] code_c[4] code_c[3] code_c[2] code_c[1] code_c[0] gate_c lerbias_channel

.ends lerbias
