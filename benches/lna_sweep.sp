lerbias LNA drain current: operating points at every code of channel A
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}
ven_c en_c_in 0 dc {vdd}

xdut vdd 0 en_a en_b en_c fast_a fast_b fast_c
+ code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ code_c5 code_c4 code_c3 code_c2 code_c1 code_c0
+ gate_a gate_b gate_c lerbias

* PIN DRIVERS
* As in the shared harness, through 1 kOhm. Channels B and C stay at mid code.
ren_a en_a_in en_a 1k
ren_b en_b_in en_b 1k
ren_c en_c_in en_c 1k
vfast_a fast_a 0 dc 0
vfast_b fast_b 0 dc 0
vfast_c fast_c 0 dc 0
vcode_a5 code_a5_in 0 dc 0
vcode_a4 code_a4_in 0 dc 0
vcode_a3 code_a3_in 0 dc 0
vcode_a2 code_a2_in 0 dc 0
vcode_a1 code_a1_in 0 dc 0
vcode_a0 code_a0_in 0 dc 0
vcode_b5 code_b5_in 0 dc {vdd}
vcode_b4 code_b4_in 0 dc 0
vcode_b3 code_b3_in 0 dc 0
vcode_b2 code_b2_in 0 dc 0
vcode_b1 code_b1_in 0 dc 0
vcode_b0 code_b0_in 0 dc 0
vcode_c5 code_c5_in 0 dc {vdd}
vcode_c4 code_c4_in 0 dc 0
vcode_c3 code_c3_in 0 dc 0
vcode_c2 code_c2_in 0 dc 0
vcode_c1 code_c1_in 0 dc 0
vcode_c0 code_c0_in 0 dc 0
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
* Each stub's drain has its own 1.8 V supply, so that its current can be read alone.
xstub_a gate_a lna_drain_a 0 lna_stub
xstub_b gate_b lna_drain_b 0 lna_stub
xstub_c gate_c lna_drain_c 0 lna_stub
vlna_a lna_drain_a 0 dc 1.8
vlna_b lna_drain_b 0 dc 1.8
vlna_c lna_drain_c 0 dc 1.8

.control
set wr_singlescale

* Spot figures are kept in the constants plot, where they outlive the operating points.
setplot const
let value = 0
let drain_0 = 0
let drain_32 = 0
let drain_63 = 0

echo "scale code iref tap_a pin_a drain_a" > lna_sweep.dat
set appendwrite
let supply = @vvdd[dc]
while value < 64
  foreach bit 0 1 2 3 4 5
    let level = const.supply * (floor(value / 2^$bit) - 2 * floor(value / 2^($bit + 1)))
    alter vcode_a$bit dc = $&level
  end
  op
  let code = const.value
  let iref = v(probe_iref)
  let tap_a = v(xdut.xcha.tap)
  let pin_a = v(gate_a)
  let drain_a = -i(vlna_a)
  wrdata lna_sweep.dat code iref tap_a pin_a drain_a
  if value = 0
    let const.drain_0 = drain_a
  end
  if value = 32
    let const.drain_32 = drain_a
  end
  if value = 63
    let const.drain_63 = drain_a
  end
  let const.value = const.value + 1
end

* SPOT FIGURES
setplot const
let lna_id_code0_ma = 1e3 * drain_0
let lna_id_code32_ma = 1e3 * drain_32
let lna_id_code63_ma = 1e3 * drain_63
print lna_id_code0_ma lna_id_code32_ma lna_id_code63_ma
.endc
.end
