* a stand-in ota with the real one's ports: gain of 1000 with one pole at 159 kHz, and 1 MOhm on ibias
.subckt ota vdd vss inp inn out ibias enb zero run
Rbias ibias vss 1meg
* the bias-line filter's bypass, open as in the real ota once the settle flag has charged
Rbypass byp vdd 1k
Egain x vss inp inn 1000
Rout x out 1k
Cout out vss 1n
.ends ota
