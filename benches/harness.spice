* lerbias with its pin drivers and LNA loads
* Benches define vvdd (node vdd), ven_a (en_a_in) and ven_b (en_b_in).

xdut vdd 0 en_a en_b
+ code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ gate_a gate_b lerbias

* PIN DRIVERS
* Enables and code bits come from 1.8 V CMOS through 1 kOhm. Both channels take
* their code from the voltage of vcode (0 to 63 V). Benches alter its dc value, and the
* dnl bench replaces its PWL with a staircase.
ren_a en_a_in en_a 1k
ren_b en_b_in en_b 1k
vcode code_value 0 dc 32 pwl(0 32 1 32)
bcode_a5 code_a5_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 32) - 2 * floor((v(code_value) + 0.5) / 64))
bcode_a4 code_a4_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 16) - 2 * floor((v(code_value) + 0.5) / 32))
bcode_a3 code_a3_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 8) - 2 * floor((v(code_value) + 0.5) / 16))
bcode_a2 code_a2_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 4) - 2 * floor((v(code_value) + 0.5) / 8))
bcode_a1 code_a1_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 2) - 2 * floor((v(code_value) + 0.5) / 4))
bcode_a0 code_a0_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 1) - 2 * floor((v(code_value) + 0.5) / 2))
bcode_b5 code_b5_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 32) - 2 * floor((v(code_value) + 0.5) / 64))
bcode_b4 code_b4_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 16) - 2 * floor((v(code_value) + 0.5) / 32))
bcode_b3 code_b3_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 8) - 2 * floor((v(code_value) + 0.5) / 16))
bcode_b2 code_b2_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 4) - 2 * floor((v(code_value) + 0.5) / 8))
bcode_b1 code_b1_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 2) - 2 * floor((v(code_value) + 0.5) / 4))
bcode_b0 code_b0_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 1) - 2 * floor((v(code_value) + 0.5) / 2))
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

* LNA LOADS
xstub_a gate_a lna_drain 0 lna_stub
xstub_b gate_b lna_drain 0 lna_stub
vlna lna_drain 0 dc 1.8
