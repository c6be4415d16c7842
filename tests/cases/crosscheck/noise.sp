* input-referred noise of the buffer follower at code 8, the ladder left out
Xdut vdd 0 inp out out d0 d1 d2 d3 ib0 ib1 en ibias buffer
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vin inp 0 dc {8*vref/16} ac 1
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
Cload out 0 {cload}
.control
set num_threads=1
noise v(out) vin dec 10 1e5 1e5
setplot noise1
let density = onoise_spectrum*1e9
echo "density = $&density"
.endc
.end
