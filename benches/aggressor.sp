lerbias aggressor: the reference sent across the die as a current and as a gate voltage, channel A
.include spice/lerbias_channel.spice
.include benches/lna_stub.spice
.include benches/aggressor_counter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Two copies of the circuit, each on its own supply grid with two places: the reference
* place (VDD_ref, VSS_ref) and the LNA place (VDD_lna, VSS_lna). The product keeps the
* reference and mirror at the reference place and sends channel A its currents. The
* alternative keeps the whole channel at the reference place and sends its gate pin to the
* LNA over the same route. Stubs, pin cells and the counter sit at the LNA.
* Channels B and C and the coupling run are left out to keep CI short (benches/aggressor_both.sp
* has them), and en_b and en_c are low.
.param coupling_run=0 channels=1
.include benches/aggressor_die.spice

* REFERENCE PLACES
xcore_current vdd_ref_current vss_ref_current high_current low_current low_current
+ idac_a_src_current ibias_a_src_current idac_b_src_current ibias_b_src_current idac_c_src_current ibias_c_src_current
+ lerbias_core
xcore_voltage vdd_ref_voltage vss_ref_voltage high_voltage low_voltage low_voltage
+ idac_a_voltage ibias_a_voltage idac_b_voltage ibias_b_voltage idac_c_voltage ibias_c_voltage
+ lerbias_core

* Disabled outputs of channels B and C park on their route capacitance
croute_idac_b_src idac_b_src_current vss_ref_current 0.1p
croute_ibias_b_src ibias_b_src_current vss_ref_current 0.1p
croute_idac_b_voltage idac_b_voltage vss_ref_voltage 0.1p
croute_ibias_b_voltage ibias_b_voltage vss_ref_voltage 0.1p
croute_idac_c_src idac_c_src_current vss_ref_current 0.1p
croute_ibias_c_src ibias_c_src_current vss_ref_current 0.1p
croute_idac_c_voltage idac_c_voltage vss_ref_voltage 0.1p
croute_ibias_c_voltage ibias_c_voltage vss_ref_voltage 0.1p

.include benches/aggressor_run.spice
.end
