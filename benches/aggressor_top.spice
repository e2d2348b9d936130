* lerbias top level rebuilt for the aggressor bench, with channel A's routes open to coupling

* CURRENT ROUTE
* As the product: channel A's idac and ibias lines are 200 Ohm and 0.2 pF pi sections with
* the decoupling at the channel end (10 pF on ibias, 5 pF on idac). Each line gets c_couple
* to one aggressor net, half at each end of the section.
.subckt aggressor_current VDD VSS en_a en_b
+ code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0]
+ code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0]
+ gate_a gate_b aggressor1 aggressor2 params: c_couple=20f

xref VDD VSS en_a en_b pbias nbias lerbias_ref
xmirror VDD VSS en_a en_b pbias nbias idac_a_src ibias_a_src idac_b_src ibias_b_src lerbias_mirror

rroute_idac_a idac_a_src idac_a 200
croute_idac_a_src idac_a_src VSS 0.1p
croute_idac_a idac_a VSS 0.1p
ccouple_idac_a_src idac_a_src aggressor1 {c_couple/2}
ccouple_idac_a idac_a aggressor1 {c_couple/2}
rroute_ibias_a ibias_a_src ibias_a 200
croute_ibias_a_src ibias_a_src VSS 0.1p
croute_ibias_a ibias_a VSS 0.1p
ccouple_ibias_a_src ibias_a_src aggressor2 {c_couple/2}
ccouple_ibias_a ibias_a aggressor2 {c_couple/2}

xcdec_ibias_a ibias_a VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
xcdec_idac_a idac_a VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
xroutes_b VSS idac_b_src ibias_b_src idac_b ibias_b aggressor_routes
xcha VDD VSS en_a idac_a ibias_a code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0] gate_a lerbias_channel
xchb VDD VSS en_b idac_b ibias_b code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0] gate_b lerbias_channel

.ends aggressor_current

* VOLTAGE ROUTE
* The alternative: pbias and the mirror's cascode gate for channel A travel on the same pi
* sections to a copy of the mirror's channel A output devices placed at the channel. The
* cascode gate is an inner net of lerbias_mirror and is reached by its flattened name.
* The mirror's own channel A outputs are left open. Their gates stay on pbias and vcas_a at
* the quiet end, where they add capacitance that calms the gate lines, so this case is if
* anything shown quieter than a real voltage-distributed design. The channel keeps its
* decoupling on ibias and idac, as in the product.
.subckt aggressor_voltage VDD VSS en_a en_b
+ code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0]
+ code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0]
+ gate_a gate_b aggressor1 aggressor2 params: c_couple=20f

xref VDD VSS en_a en_b pbias nbias lerbias_ref
xmirror VDD VSS en_a en_b pbias nbias idac_a_open ibias_a_open idac_b_src ibias_b_src lerbias_mirror

rroute_pbias_a pbias pbias_a 200
croute_pbias_a_src pbias VSS 0.1p
croute_pbias_a pbias_a VSS 0.1p
ccouple_pbias_a_src pbias aggressor1 {c_couple/2}
ccouple_pbias_a pbias_a aggressor1 {c_couple/2}
rroute_vcas_a xmirror.vcas_a vcas_a 200
croute_vcas_a_src xmirror.vcas_a VSS 0.1p
croute_vcas_a vcas_a VSS 0.1p
ccouple_vcas_a_src xmirror.vcas_a aggressor2 {c_couple/2}
ccouple_vcas_a vcas_a aggressor2 {c_couple/2}
xlocal_a VDD VSS en_a pbias_a vcas_a idac_a ibias_a aggressor_local_outputs

xcdec_ibias_a ibias_a VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
xcdec_idac_a idac_a VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
xroutes_b VSS idac_b_src ibias_b_src idac_b ibias_b aggressor_routes
xcha VDD VSS en_a idac_a ibias_a code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0] gate_a lerbias_channel
xchb VDD VSS en_b idac_b ibias_b code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0] gate_b lerbias_channel

.ends aggressor_voltage

* CHANNEL B CURRENT ROUTES AND DECOUPLING
.subckt aggressor_routes VSS idac_src ibias_src idac ibias
rroute_idac idac_src idac 200
croute_idac_src idac_src VSS 0.1p
croute_idac idac VSS 0.1p
rroute_ibias ibias_src ibias 200
croute_ibias_src ibias_src VSS 0.1p
croute_ibias ibias VSS 0.1p
xcdec_ibias ibias VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
xcdec_idac idac VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
.ends aggressor_routes

* LOCAL OUTPUT DEVICES
* Channel A's idac (10 uA) and ibias (5 uA) outputs of lerbias_mirror with their enable
* switches, device for device, with the junction areas that its schematic gives them.
.subckt aggressor_local_outputs VDD VSS en pbias vcas idac ibias
xinvp en_n en VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xinvn en_n en VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1

* idac
xsource_dac drain_dac pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcascode_dac cascode_dac vcas drain_dac VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=10 m=10
xswitchn_dac idac en cascode_dac VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xswitchp_dac idac en_n cascode_dac VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xoff_dac cascode_dac en_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1

* ibias
xsource_bias drain_bias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xcascode_bias4 cascode_bias vcas drain_bias VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcascode_bias3 cascode_bias vcas drain_bias VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcascode_bias2 cascode_bias vcas drain_bias VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcascode_bias1 cascode_bias vcas drain_bias VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xcascode_bias0 cascode_bias vcas drain_bias VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xswitchn_bias ibias en cascode_bias VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xswitchp_bias ibias en_n cascode_bias VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xoff_bias cascode_bias en_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
.ends aggressor_local_outputs

* PIN DRIVERS
* Enables and code bits from 1.8 V CMOS through 1 kOhm, both channels at mid code (32)
.subckt aggressor_pins high low en_a en_b
+ code_a[5] code_a[4] code_a[3] code_a[2] code_a[1] code_a[0]
+ code_b[5] code_b[4] code_b[3] code_b[2] code_b[1] code_b[0]
ren_a high en_a 1k
ren_b high en_b 1k
rcode_a5 high code_a[5] 1k
rcode_a4 low code_a[4] 1k
rcode_a3 low code_a[3] 1k
rcode_a2 low code_a[2] 1k
rcode_a1 low code_a[1] 1k
rcode_a0 low code_a[0] 1k
rcode_b5 high code_b[5] 1k
rcode_b4 low code_b[4] 1k
rcode_b3 low code_b[3] 1k
rcode_b2 low code_b[2] 1k
rcode_b1 low code_b[1] 1k
rcode_b0 low code_b[0] 1k
.ends aggressor_pins
