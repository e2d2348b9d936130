lerbias_core alone: reference current and output spread after power-up, every output held at 0.9 V
.param route_ohm=1k
.param vout=0.9

xdut vdd 0 vdd vdd vdd idac_a ibias_a idac_b ibias_b idac_c ibias_c lerbias_core

* 10 us supply ramp with every enable tied to the supply, so the core starts through its own
* start-up. Every output is held through a short route, whose drop gives its current.
vvdd vdd 0 pwl(0 0 10u {vdd})
vhold hold 0 pwl(0 0 10u {vout})
rroute_idac_a idac_a hold {route_ohm}
rroute_ibias_a ibias_a hold {route_ohm}
rroute_idac_b idac_b hold {route_ohm}
rroute_ibias_b ibias_b hold {route_ohm}
rroute_idac_c idac_c hold {route_ohm}
rroute_ibias_c ibias_c hold {route_ohm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(idac_a) v(ibias_a) v(idac_b) v(ibias_b) v(idac_c) v(ibias_c) v(hold)
tran 20n 60u 0 100n
let route = @rroute_idac_a[resistance]
let i_idac_a = (v(idac_a) - v(hold)) / route
let i_ibias_a = (v(ibias_a) - v(hold)) / route
let i_idac_b = (v(idac_b) - v(hold)) / route
let i_ibias_b = (v(ibias_b) - v(hold)) / route
let i_idac_c = (v(idac_c) - v(hold)) / route
let i_ibias_c = (v(ibias_c) - v(hold)) / route
wrdata core.dat i_idac_a i_ibias_a i_idac_b i_ibias_b i_idac_c i_ibias_c
.endc
.end
