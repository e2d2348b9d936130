lerbias buffer stability: loop gain of channel A's follower at codes 0, 32 and 63
.include benches/lna_stub.spice

* Channel A is built from its blocks here so that the follower loop can be opened at inn.
* vbreak adds the test signal in series; inn is a MOS gate, so T = -v(out)/v(inn).
vvdd vdd 0 dc {vdd}
ven en_in 0 dc {vdd}
ren en_in en 1k
xref vdd 0 en 0 pbias nbias lerbias_ref
xmirror vdd 0 en 0 pbias nbias idac_src ibias_src idac_b ibias_b lerbias_mirror
rroute_idac idac_src idac 200
croute_idac_src idac_src 0 0.1p
croute_idac idac 0 0.1p
rroute_ibias ibias_src ibias 200
croute_ibias_src ibias_src 0 0.1p
croute_ibias ibias 0 0.1p
xdac vdd 0 idac code5 code4 code3 code2 code1 code0 tap lerbias_dac
xbuffer vdd 0 en ibias tap inn out lerbias_buffer
vbreak inn out dc 0 ac 1
xfilter out gate 0 lerbias_filter
ctap_wire tap 0 15f
cout_wire out 0 20f
cgate_wire gate 0 30f
xstub gate lna_drain 0 lna_stub
vlna lna_drain 0 dc 1.8

* Running-state hints for the reference
.nodeset v(pbias)={vdd-0.78} v(nbias)=0.61 v(xref.vcas)={vdd-0.88} v(xref.source)=0.08

* CODE PINS
vcode code_value 0 dc 0
bcode5 code5_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 32) - 2 * floor((v(code_value) + 0.5) / 64))
bcode4 code4_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 16) - 2 * floor((v(code_value) + 0.5) / 32))
bcode3 code3_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 8) - 2 * floor((v(code_value) + 0.5) / 16))
bcode2 code2_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 4) - 2 * floor((v(code_value) + 0.5) / 8))
bcode1 code1_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 2) - 2 * floor((v(code_value) + 0.5) / 4))
bcode0 code0_in 0 v = {vdd} * (floor((v(code_value) + 0.5) / 1) - 2 * floor((v(code_value) + 0.5) / 2))
rcode5 code5_in code5 1k
rcode4 code4_in code4 1k
rcode3 code3_in code3 1k
rcode2 code2_in code2 1k
rcode1 code1_in code1 1k
rcode0 code0_in code0 1k

.control
set wr_singlescale
* wrdata appends one row per code under this header; its first column is the plot's scale.
echo "scale code iref" > stability_codes.dat
foreach value 0 32 63
  alter vcode dc = $value
  op
  let code = $value
  let iref = @m.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
  set appendwrite
  wrdata stability_codes.dat code iref
  unset appendwrite
  set wr_vecnames
  ac dec 20 10 1g
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let inn_re = real(v(inn))
  let inn_im = imag(v(inn))
  wrdata stability_{$value}.dat out_re out_im inn_re inn_im
  unset wr_vecnames
end
.endc
.end
