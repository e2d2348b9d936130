lerbias supply rejection: VDD to the three gate pins at codes 0, 32 and 63
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

* The high pins (the enables and every code bit set) are logic on the same supply, so they
* carry its ripple as well. The harness's code sources get their levels by alter.
vvdd vdd 0 dc {vdd} ac 1
ven_a en_a_in 0 dc {vdd} ac 1
ven_b en_b_in 0 dc {vdd} ac 1
ven_c en_c_in 0 dc {vdd} ac 1

.control
set wr_singlescale
let supply = @vvdd[dc]

* wrdata appends one row per code under this header; its first column is the plot's scale.
* Every plot is destroyed before each op, so a failed op leaves no vectors and the lets
* after it are errors that void the run. The code is read back from the pins of that op.
echo "scale code iref" > psrr_ops.dat
foreach value 0 32 63
  foreach bit 0 1 2 3 4 5
    let high = floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1))
    let level = const.supply * high
    foreach channel a b c
      alter vcode_{$channel}$bit dc = $&level
      alter vcode_{$channel}$bit acmag = $&high
    end
  end
  destroy all
  op
  let code = (v(code_a0) + 2 * v(code_a1) + 4 * v(code_a2) + 8 * v(code_a3) + 16 * v(code_a4) + 32 * v(code_a5)) / const.supply
  let iref = v(probe_iref)
  set appendwrite
  wrdata psrr_ops.dat code iref
  unset appendwrite

  * 100 Hz to 1 MHz, a point a decade
  set wr_vecnames
  ac dec 1 100 1meg
  let pin_a_re = real(v(gate_a))
  let pin_a_im = imag(v(gate_a))
  let pin_b_re = real(v(gate_b))
  let pin_b_im = imag(v(gate_b))
  let pin_c_re = real(v(gate_c))
  let pin_c_im = imag(v(gate_c))
  wrdata psrr_{$value}.dat pin_a_re pin_a_im pin_b_re pin_b_im pin_c_re pin_c_im
  unset wr_vecnames
end
.endc
.end
