* CHANNEL C, PRODUCT
* Routes and places as for channel A, coupled to bus4 and bus5
rroute_idac_c idac_c_src_current idac_c_current 200
croute_idac_c_src idac_c_src_current vss_ref_current 0.1p
croute_idac_c idac_c_current vss_lna_current 0.1p
rroute_ibias_c ibias_c_src_current ibias_c_current 200
croute_ibias_c_src ibias_c_src_current vss_ref_current 0.1p
croute_ibias_c ibias_c_current vss_lna_current 0.1p
ccouple_idac_c_src idac_c_src_current bus4 0
ccouple_idac_c idac_c_current bus4 0
ccouple_ibias_c_src ibias_c_src_current bus5 0
ccouple_ibias_c ibias_c_current bus5 0
xdec_c_current ibias_c_current idac_c_current vss_lna_current lerbias_decap
xchc_current vdd_lna_current vss_lna_current high_current low_current idac_c_current ibias_c_current
+ high_current low_current low_current low_current low_current low_current gate_c_current lerbias_channel
xstub_c_current gate_c_current lna_drain vss_lna_current lna_stub

* CHANNEL C, ALTERNATIVE
xdec_c_voltage ibias_c_voltage idac_c_voltage vss_ref_voltage lerbias_decap
xchc_voltage vdd_ref_voltage vss_ref_voltage high_voltage low_voltage idac_c_voltage ibias_c_voltage
+ high_voltage low_voltage low_voltage low_voltage low_voltage low_voltage gate_c_src_voltage lerbias_channel
rroute_gate_c gate_c_src_voltage gate_c_voltage 200
croute_gate_c_src gate_c_src_voltage vss_ref_voltage 0.1p
croute_gate_c gate_c_voltage vss_lna_voltage 0.1p
ccouple_gate_c_src gate_c_src_voltage bus4 0
ccouple_gate_c gate_c_voltage bus4 0
xstub_c_voltage gate_c_voltage lna_drain vss_lna_voltage lna_stub
