lerbias aggressor: the reference sent across the die as a current and as a gate voltage, three channels
.include spice/lerbias_channel.spice
.include benches/lna_stub.spice
.include benches/aggressor_counter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* benches/aggressor.sp with channels B and C added to both copies, every enable high and the
* coupling run
.param coupling_run=1 channels=3
.include benches/aggressor_die.spice
.include benches/aggressor_channel_b.spice
.include benches/aggressor_channel_c.spice

* REFERENCE PLACES
xcore_current vdd_ref_current vss_ref_current high_current high_current high_current
+ idac_a_src_current ibias_a_src_current idac_b_src_current ibias_b_src_current idac_c_src_current ibias_c_src_current
+ lerbias_core
xcore_voltage vdd_ref_voltage vss_ref_voltage high_voltage high_voltage high_voltage
+ idac_a_voltage ibias_a_voltage idac_b_voltage ibias_b_voltage idac_c_voltage ibias_c_voltage
+ lerbias_core

.include benches/aggressor_run.spice
.end
