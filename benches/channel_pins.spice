* Pin drivers, route loads and LNA load of channel A on its own
* Benches define vvdd (node vdd), drive idac_src and ibias_src, and instantiate the channel as
* xcha on the nets below. Enable, fast pin and code bits come from 1.8 V CMOS through 1 kOhm;
* every code source sits at code 0 and the fast pin low until a bench alters them.

* ESTIMATED ROUTES
* 200 Ohm and 0.2 pF per current line, split as a pi section. The channel-end decoupling is
* left to each bench, because the stability bench's test current must reach the tap with a
* fast edge.
rroute_idac idac_src idac 200
croute_idac_src idac_src 0 0.1p
croute_idac idac 0 0.1p
rroute_ibias ibias_src ibias 200
croute_ibias_src ibias_src 0 0.1p
croute_ibias ibias 0 0.1p

* PIN DRIVERS
ven en_in 0 dc {vdd}
ren en_in en 1k
vfast fast_in 0 dc 0
rfast fast_in fast 1k
vcode5 code5_in 0 dc 0
vcode4 code4_in 0 dc 0
vcode3 code3_in 0 dc 0
vcode2 code2_in 0 dc 0
vcode1 code1_in 0 dc 0
vcode0 code0_in 0 dc 0
rcode5 code5_in code5 1k
rcode4 code4_in code4 1k
rcode3 code3_in code3 1k
rcode2 code2_in code2 1k
rcode1 code1_in code1 1k
rcode0 code0_in code0 1k

* LNA LOAD
xstub gate lna_drain 0 lna_stub
vlna lna_drain 0 dc 1.8
