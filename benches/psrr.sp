* rejection of vdd ripple at out of the gate-bias generator, code 8
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vdd vdd 0 dc {vdd} ac 1
Vref vref 0 {vref}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
Cload out 0 {cload}

.control
set num_threads=1
ac dec 20 1k 10meg
let rejection = -db(v(out))
meas ac rejection_1k find rejection at=1k
meas ac rejection_100k find rejection at=100k
meas ac rejection_1m find rejection at=1meg
echo "psrr_1k = $&rejection_1k"
echo "psrr_100k = $&rejection_100k"
echo "psrr_1m = $&rejection_1m"
.endc
.end
