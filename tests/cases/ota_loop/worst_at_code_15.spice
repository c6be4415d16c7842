* a stand-in ota whose margin and offset are worst at code 15: a second pole at the output that falls as inp
* rises, and no offset but the follower's error of -vin/1001
.subckt ota vdd vss inp inn out ibias enb zero run
Rbias ibias vss 1meg
* the bias-line filter's bypass, open as in the real ota once the settle flag has charged
Rbypass byp vdd 1k
Egain x vss inp inn 1000
Rfirst x y 1k
Cfirst y vss 1n
Ecopy w vss y vss 1
Bsecond w out i = v(w, out) * 2m * (2 - 4 * v(inp))
.ends ota
