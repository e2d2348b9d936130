* lerbias_core: the beta-multiplier reference and the current distribution, drawn as one cell

* The reference's inner nets that the benches read (vcas, ncas, source, kick_n) are carried
* up to this level, so that they keep their names in the drawn cell's extraction.
.subckt lerbias_core VDD VSS en_a en_b en_c idac_a ibias_a idac_b ibias_b idac_c ibias_c

xref VDD VSS en_a en_b en_c pbias nbias vcas ncas source kick_n lerbias_ref
xmirror VDD VSS en_a en_b en_c pbias nbias idac_a ibias_a idac_b ibias_b idac_c ibias_c lerbias_mirror

.ends lerbias_core
