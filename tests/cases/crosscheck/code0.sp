* buffer at code 0 with its input at vss: out is held by its own switch
Xdut vdd 0 inp out out d0 d1 d2 d3 ib0 ib1 en ibias buffer
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vin inp 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
.control
set num_threads=1
op
let out_mv = 1e3*v(out)
echo "out_mv = $&out_mv"
.endc
.end
