* buffer: op-amp, reference with bias mirror, and code-0 decode
.subckt buffer vdd vss inp inn out d0 d1 d2 d3 ib0 ib1 en ibias
Xdecode vdd vss en d0 d1 d2 d3 enb zero run decode
Xbias vdd vss en enb ib0 ib1 ibias bias
Xota vdd vss inp inn out ibias enb zero run ota
.ends buffer
