* lerbias_decap: decoupling at a channel end, one capacitor per current line

* A bus edge coupled onto a current line moves the node that it feeds, and the follower
* rectifies a 25 MHz ripple into a gate shift. Without these capacitors a counter bit with
* 20 fF to each of channel A's lines shifted the gate by 0.4 mV (aggressor bench).

* 10 pF on ibias holds the buffer's tail and sink gates
.subckt lerbias_decap_ibias line VSS
xc line VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mult=1
.ends lerbias_decap_ibias

* 5 pF on idac holds the string top, and with it the tap
.subckt lerbias_decap_idac line VSS
xc line VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
.ends lerbias_decap_idac
