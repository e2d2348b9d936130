lerbias_core alone: reference current and output spread with every output held at 0.9 V
.param route_ohm=1k
.param vout=0.9

xdut vdd 0 vdd vdd vdd idac_a ibias_a idac_b ibias_b idac_c ibias_c lerbias_core

* Every output is held through a short route, whose drop gives its current.
vvdd vdd 0 dc {vdd}
vhold hold 0 dc {vout}
rroute_idac_a idac_a hold {route_ohm}
rroute_ibias_a ibias_a hold {route_ohm}
rroute_idac_b idac_b hold {route_ohm}
rroute_ibias_b ibias_b hold {route_ohm}
rroute_idac_c idac_c hold {route_ohm}
rroute_ibias_c ibias_c hold {route_ohm}

* Keep the operating point out of the reference's zero-current state
.nodeset v(xdut.pbias)={vdd-0.78} v(xdut.nbias)=0.61 v(xdut.vcas)={vdd-0.88} v(xdut.ncas)=1.0 v(xdut.source)=0.08

.control
set num_threads=1
set wr_singlescale
* One row under this header; the first column is the plot's scale.
echo "scale i_idac_a i_ibias_a i_idac_b i_ibias_b i_idac_c i_ibias_c drop_rs" > core_op.dat
set appendwrite
op
let route = @rroute_idac_a[resistance]
let i_idac_a = (v(idac_a) - v(hold)) / route
let i_ibias_a = (v(ibias_a) - v(hold)) / route
let i_idac_b = (v(idac_b) - v(hold)) / route
let i_ibias_b = (v(ibias_b) - v(hold)) / route
let i_idac_c = (v(idac_c) - v(hold)) / route
let i_ibias_c = (v(ibias_c) - v(hold)) / route
let drop_rs = v(xdut.source)
wrdata core_op.dat i_idac_a i_ibias_a i_idac_b i_ibias_b i_idac_c i_ibias_c drop_rs
.endc
.end
