* CHANNEL B, PRODUCT
* Routes and places as for channel A, coupled to bus2 and bus3
rroute_idac_b idac_b_src_current idac_b_current 200
croute_idac_b_src idac_b_src_current vss_ref_current 0.1p
croute_idac_b idac_b_current vss_lna_current 0.1p
rroute_ibias_b ibias_b_src_current ibias_b_current 200
croute_ibias_b_src ibias_b_src_current vss_ref_current 0.1p
croute_ibias_b ibias_b_current vss_lna_current 0.1p
ccouple_idac_b_src idac_b_src_current bus2 0
ccouple_idac_b idac_b_current bus2 0
ccouple_ibias_b_src ibias_b_src_current bus3 0
ccouple_ibias_b ibias_b_current bus3 0
xdec_b_current ibias_b_current idac_b_current vss_lna_current lerbias_decap
xchb_current vdd_lna_current vss_lna_current high_current low_current idac_b_current ibias_b_current
+ high_current low_current low_current low_current low_current low_current gate_b_current lerbias_channel
xstub_b_current gate_b_current lna_drain vss_lna_current lna_stub

* CHANNEL B, ALTERNATIVE
xdec_b_voltage ibias_b_voltage idac_b_voltage vss_ref_voltage lerbias_decap
xchb_voltage vdd_ref_voltage vss_ref_voltage high_voltage low_voltage idac_b_voltage ibias_b_voltage
+ high_voltage low_voltage low_voltage low_voltage low_voltage low_voltage gate_b_src_voltage lerbias_channel
rroute_gate_b gate_b_src_voltage gate_b_voltage 200
croute_gate_b_src gate_b_src_voltage vss_ref_voltage 0.1p
croute_gate_b gate_b_voltage vss_lna_voltage 0.1p
ccouple_gate_b_src gate_b_src_voltage bus2 0
ccouple_gate_b gate_b_voltage bus2 0
xstub_b_voltage gate_b_voltage lna_drain vss_lna_voltage lna_stub
