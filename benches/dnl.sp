lerbias DNL: every code on three channels at the buffer outputs
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/probes.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}
ven_c en_c_in 0 dc {vdd}

* KLU runs this transient about a third faster than the default solver; the deck has no .noise.
.options klu

* CODE STAIRCASE
* Each code is held for one dwell, and every bit pin moves with a 2 ns edge. A transient
* staircase is used because, in the HSPICE mode set for the kit, every point of a .dc sweep
* restarts with gmin stepping.
.param dwell=3u
.csparam dwell={dwell}

.control
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
foreach bit 0 1 2 3 4 5
  let stairs = vector(4 * 64)
  let step = 0
  while step < 64
    let stairs[4 * step] = step * const.dwell
    let stairs[4 * step + 1] = supply * (floor((step - 1) / 2^$bit) - 2 * floor((step - 1) / 2^($bit + 1)))
    let stairs[4 * step + 2] = step * const.dwell + 2e-9
    let stairs[4 * step + 3] = supply * (floor(step / 2^$bit) - 2 * floor(step / 2^($bit + 1)))
    let step = step + 1
  end
  let stairs[1] = 0
  alter vcode_a$bit pwl = stairs
  alter vcode_b$bit pwl = stairs
  alter vcode_c$bit pwl = stairs
end
let stop = 64 * dwell
save v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_a4) v(code_a5)
save v(probe_iref) v(xdut.xcha.out) v(xdut.xchb.out) v(xdut.xchc.out)
tran 10n $&stop 0 100n
let code = (v(code_a0) + 2 * v(code_a1) + 4 * v(code_a2) + 8 * v(code_a3) + 16 * v(code_a4) + 32 * v(code_a5)) / const.supply
let iref = v(probe_iref)
let out_a = v(xdut.xcha.out)
let out_b = v(xdut.xchb.out)
let out_c = v(xdut.xchc.out)
wrdata dnl.dat code iref out_a out_b out_c
echo "dwell" > dnl_dwell.dat
echo "$&dwell" >> dnl_dwell.dat
.endc
.end
