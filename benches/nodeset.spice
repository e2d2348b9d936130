* Running-state hints for the reference, so that no operating point lands in its zero-current state
.nodeset v(xdut.pbias)={vdd-0.78} v(xdut.nbias)=0.61 v(xdut.xref.vcas)={vdd-0.88} v(xdut.xref.source)=0.08
