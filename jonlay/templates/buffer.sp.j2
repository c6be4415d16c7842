* buffer: op-amp, reference with bias mirror, and code-0 decode
* ngspice draws each device's mismatch in the order of the flattened netlist, so the calls and the devices inside
* them follow the order of the earlier flat buffer, which keeps its Monte Carlo samples. mpb and me3 alone trade
* places.
.subckt buffer vdd vss inp inn out d0 d1 d2 d3 ib0 ib1 en ibias
Xdecode vdd vss en d0 d1 d2 d3 enb zero run decode
Xbias vdd vss en enb ib0 ib1 ibias bias
Xota vdd vss inp inn out ibias enb zero run ota
.ends buffer
