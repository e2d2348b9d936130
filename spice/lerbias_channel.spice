* lerbias_channel: string DAC, follower and gate filter of one LNA stage

.subckt lerbias_channel VDD VSS en idac ibias code[5] code[4] code[3] code[2] code[1] code[0] gate

xdac VDD VSS idac code[5] code[4] code[3] code[2] code[1] code[0] tap lerbias_dac
xbuffer VDD VSS en ibias tap out out lerbias_buffer
xfilter out gate VSS lerbias_filter

* ESTIMATED WIRE LOADS
* Schematic only: these stand in for the channel's wiring until it is extracted.
ctap_wire tap VSS 15f
cout_wire out VSS 20f
cgate_wire gate VSS 30f

.ends lerbias_channel
