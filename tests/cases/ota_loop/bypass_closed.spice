* a stand-in ota like stub_ota.spice, but its filter bypass is closed (byp at vss)
.subckt ota vdd vss inp inn out ibias enb zero run
Rbias ibias vss 1meg
* the bias-line filter's bypass, closed
Rbypass byp vss 1k
Egain x vss inp inn 1000
Rout x out 1k
Cout out vss 1n
.ends ota
