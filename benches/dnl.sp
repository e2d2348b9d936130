lerbias DNL: every code on both channels at the buffer outputs
.include spice/lerbias_channel.spice
.include spice/lerbias.spice
.include benches/lna_stub.spice
.include benches/harness.spice
.include benches/nodeset.spice

vvdd vdd 0 dc {vdd}
ven_a en_a_in 0 dc {vdd}
ven_b en_b_in 0 dc {vdd}

* CODE STAIRCASE
* Each code is held for one dwell, with 10 ns edges. A transient staircase is used because, in
* the HSPICE mode set for the kit, every point of a .dc sweep restarts with gmin stepping.
.param dwell=3u
.csparam dwell={dwell}

.control
set wr_singlescale
set wr_vecnames
let stairs = vector(4 * 64)
let step = 0
while step < 64
  let stairs[4 * step] = step * const.dwell
  let stairs[4 * step + 1] = step - 1
  let stairs[4 * step + 2] = step * const.dwell + 10e-9
  let stairs[4 * step + 3] = step
  let step = step + 1
end
let stairs[1] = 0
alter @vcode[pwl] = stairs
let stop = 64 * dwell
save v(code_value) @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id] v(xdut.xcha.out) v(xdut.xchb.out)
tran 10n $&stop 0 100n
let code = v(code_value)
let iref = @m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
let out_a = v(xdut.xcha.out)
let out_b = v(xdut.xchb.out)
wrdata dnl.dat code iref out_a out_b
echo "dwell" > dnl_dwell.dat
echo "$&dwell" >> dnl_dwell.dat
.endc
.end
