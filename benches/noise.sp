lerbias noise: the three gate pins at mid code, integrated from 1 kHz to 10 MHz
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd} ac 1
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}
ven_c en_c_in 0 dc {vdd}

.control
* KLU breaks .noise in this ngspice, so keep the default sparse solver.
set wr_singlescale
set wr_vecnames

* Totals and currents are kept in the constants plot, where they outlive the other plots. Each
* noise run starts from the operating point just before it, where the current is read.
setplot const
foreach channel a b c
  let total_$channel = 0
  let current_$channel = 0
end
foreach channel a b c
  op
  let const.current_$channel = v(probe_iref)
  noise v(gate_$channel) vvdd dec 20 1k 10meg
  let const.total_$channel = onoise_total
end
setplot const
let iref_a = current_a
let iref_b = current_b
let iref_c = current_c
let noise_a = total_a
let noise_b = total_b
let noise_c = total_c
wrdata noise.dat iref_a iref_b iref_c noise_a noise_b noise_c
.endc
.end
