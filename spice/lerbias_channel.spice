* lerbias_channel: string DAC, follower, gate filter and fast-start bypass of one LNA stage

.subckt lerbias_channel VDD VSS en fast idac ibias code[5] code[4] code[3] code[2] code[1] code[0] gate

xdac VDD VSS idac code[5] code[4] code[3] code[2] code[1] code[0] tap lerbias_dac
xbuffer VDD VSS en ibias tap out out lerbias_buffer
xfilter out gate VSS lerbias_filter
xbypass VDD VSS fast out gate lerbias_bypass

.ends lerbias_channel
