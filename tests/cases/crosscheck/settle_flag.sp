* settle flag and bypass of the bias-line filter after start, gate-bias generator at code 8
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
.control
set num_threads=1
op

* the flag source charges rdy and the bypass sits between ibias and the filtered line
let flag = abs(@n.xdut.xbuffer.xota.xmfl.nsg13_lv_pmos[ids])
let bypass = abs(@n.xdut.xbuffer.xota.xmbp.nsg13_lv_pmos[ids])
let ready = v(xdut.xbuffer.xota.rdy)
let gate = v(xdut.xbuffer.xota.byp)
let supply = v(vdd)
echo "flag = $&flag"
echo "bypass = $&bypass"
echo "ready = $&ready"
echo "gate = $&gate"
echo "supply = $&supply"
.endc
.end
