* Nets inside the reference and mirror that the benches read or steer, named here alone

* RUNNING-STATE HINTS
* Keep every operating point out of the reference's zero-current state
.nodeset v(xdut.xcore.pbias)={vdd-0.78} v(xdut.xcore.nbias)=0.61 v(xdut.xcore.vcas)={vdd-0.88} v(xdut.xcore.source)=0.08

* PROBES
* Each probe copies a voltage onto a bench node and loads nothing. probe_iref is the reference
* current in A, read as the drop across channel A's idac route; the mirror is 1:1 within
* 0.05%, and channel A must be running. probe_rs is the drop across R_s, which follows the
* current without the slew of a mirror output's cascode gate.
eprobe_iref probe_iref 0 xdut.idac_a_src xdut.idac_a {1/route_ohm}
eprobe_rs probe_rs 0 xdut.xcore.source 0 1
eprobe_kick probe_kick 0 xdut.xcore.kick_n 0 1
eprobe_nbias probe_nbias 0 xdut.xcore.nbias 0 1
