* a stand-in ota whose margin and offset are worst at code 1: a second pole at the output that rises with inp,
* and 0.5 mV of offset at the input, against which the follower's error of -vin/1001 subtracts
.subckt ota vdd vss inp inn out ibias enb zero run
Rbias ibias vss 1meg
* the bias-line filter's bypass, open as in the real ota once the settle flag has charged
Rbypass byp vdd 1k
Voffset shifted inp 0.5005m
Egain x vss shifted inn 1000
Rfirst x y 1k
Cfirst y vss 1n
Ecopy w vss y vss 1
Bsecond w out i = v(w, out) * 8m * v(inp)
.ends ota
