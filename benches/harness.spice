* lerbias with its pin drivers and LNA loads
* Benches define vvdd (node vdd), ven_a (en_a_in), ven_b (en_b_in) and ven_c (en_c_in).

xdut vdd 0 en_a en_b en_c fast_a fast_b fast_c
+ code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ code_c5 code_c4 code_c3 code_c2 code_c1 code_c0
+ gate_a gate_b gate_c lerbias

* PIN DRIVERS
* Enables, fast pins and code bits come from 1.8 V CMOS through 1 kOhm. Every code source
* sits at mid code (32) and every fast pin low. Operating points alter the dc values;
* transients use the PWL, which a bench may replace with one of its own whose edges last 2 ns.
ren_a en_a_in en_a 1k
ren_b en_b_in en_b 1k
ren_c en_c_in en_c 1k
vfast_a fast_a_in 0 dc 0 pwl(0 0 1 0)
vfast_b fast_b_in 0 dc 0 pwl(0 0 1 0)
vfast_c fast_c_in 0 dc 0 pwl(0 0 1 0)
rfast_a fast_a_in fast_a 1k
rfast_b fast_b_in fast_b 1k
rfast_c fast_c_in fast_c 1k
vcode_a5 code_a5_in 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vcode_a4 code_a4_in 0 dc 0 pwl(0 0 1 0)
vcode_a3 code_a3_in 0 dc 0 pwl(0 0 1 0)
vcode_a2 code_a2_in 0 dc 0 pwl(0 0 1 0)
vcode_a1 code_a1_in 0 dc 0 pwl(0 0 1 0)
vcode_a0 code_a0_in 0 dc 0 pwl(0 0 1 0)
vcode_b5 code_b5_in 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vcode_b4 code_b4_in 0 dc 0 pwl(0 0 1 0)
vcode_b3 code_b3_in 0 dc 0 pwl(0 0 1 0)
vcode_b2 code_b2_in 0 dc 0 pwl(0 0 1 0)
vcode_b1 code_b1_in 0 dc 0 pwl(0 0 1 0)
vcode_b0 code_b0_in 0 dc 0 pwl(0 0 1 0)
vcode_c5 code_c5_in 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vcode_c4 code_c4_in 0 dc 0 pwl(0 0 1 0)
vcode_c3 code_c3_in 0 dc 0 pwl(0 0 1 0)
vcode_c2 code_c2_in 0 dc 0 pwl(0 0 1 0)
vcode_c1 code_c1_in 0 dc 0 pwl(0 0 1 0)
vcode_c0 code_c0_in 0 dc 0 pwl(0 0 1 0)
rcode_a5 code_a5_in code_a5 1k
rcode_a4 code_a4_in code_a4 1k
rcode_a3 code_a3_in code_a3 1k
rcode_a2 code_a2_in code_a2 1k
rcode_a1 code_a1_in code_a1 1k
rcode_a0 code_a0_in code_a0 1k
rcode_b5 code_b5_in code_b5 1k
rcode_b4 code_b4_in code_b4 1k
rcode_b3 code_b3_in code_b3 1k
rcode_b2 code_b2_in code_b2 1k
rcode_b1 code_b1_in code_b1 1k
rcode_b0 code_b0_in code_b0 1k
rcode_c5 code_c5_in code_c5 1k
rcode_c4 code_c4_in code_c4 1k
rcode_c3 code_c3_in code_c3 1k
rcode_c2 code_c2_in code_c2 1k
rcode_c1 code_c1_in code_c1 1k
rcode_c0 code_c0_in code_c0 1k

* LNA LOADS
xstub_a gate_a lna_drain 0 lna_stub
xstub_b gate_b lna_drain 0 lna_stub
xstub_c gate_c lna_drain 0 lna_stub
vlna lna_drain 0 dc 1.8
