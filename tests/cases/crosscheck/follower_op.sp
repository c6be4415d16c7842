* buffer follower at code 8: operating point of the devices that the sizing model estimates
Xdut vdd 0 inp out out d0 d1 d2 d3 ib0 ib1 en ibias buffer
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vin inp 0 {8*vref/16}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
.control
set num_threads=1
op
let gm1 = @n.xdut.xota.xm1a1.nsg13_lv_pmos[gm] + @n.xdut.xota.xm1a2.nsg13_lv_pmos[gm]
let gm_load = @n.xdut.xota.xm3.nsg13_lv_nmos[gm]
let gm_out = @n.xdut.xota.xmo.nsg13_lv_nmos[gm]
let vload = v(xdut.xota.da)
let vo1 = v(xdut.xota.o1)
let idd = -i(vdd)
let offset = v(out) - v(inp)
echo "gm1 = $&gm1"
echo "gm_load = $&gm_load"
echo "gm_out = $&gm_out"
echo "vload = $&vload"
echo "vo1 = $&vo1"
echo "idd = $&idd"
echo "offset = $&offset"
.endc
.end
