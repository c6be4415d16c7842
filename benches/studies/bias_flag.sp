* bias-line slew and settle flag of the gate-bias generator: en rises at 20 us with vdd steady, code 8
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vref vref 0 {vref}
Cload out 0 {cload}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20u 0 20.01u {vdd})
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}

.csparam vdd_level={vdd}

.control
set num_threads=1
tran 10n 80u

* the line falls from vdd by the diode's gate-source voltage
meas tran settled find v(xdut.xbuffer.xota.pbias) at=79u
let drop = vdd_level - settled
echo "line_drop = $&drop"
let fallen = (vdd_level - v(xdut.xbuffer.xota.pbias))/drop
meas tran half when fallen=0.5 rise=1 from=20u
meas tran most when fallen=0.9 rise=1 from=20u
let t_half = 1e6*(half - 20u)
let t_slew = 1e6*(most - 20u)
echo "t_half = $&t_half"
echo "t_slew = $&t_slew"

* the bypass opens where byp crosses half of vdd
meas tran opened when v(xdut.xbuffer.xota.byp)={vdd/2} rise=1 from=20u
let t_bypass = 1e6*(opened - 20u)
echo "t_bypass = $&t_bypass"
let t_charge = t_bypass - t_half
echo "t_charge = $&t_charge"
.endc
.end
