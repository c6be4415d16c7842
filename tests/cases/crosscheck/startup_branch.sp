* current of the reference's start-up branch after start, gate-bias generator at code 8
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

* the injector ms1 and the release leg ms2 both draw from vdd
let injector = abs(@n.xdut.xbuffer.xbias.xms1.nsg13_lv_pmos[ids])
let release = abs(@n.xdut.xbuffer.xbias.xms2.nsg13_lv_pmos[ids])
let reference = abs(@n.xdut.xbuffer.xbias.xmr3.nsg13_lv_pmos[ids])
let vout = v(out)
echo "injector = $&injector"
echo "release = $&release"
echo "reference = $&reference"
echo "vout = $&vout"
.endc
.end
