* drain-source voltage of the buffer's input pair at codes 1 and 2, the lowest codes that the follower holds
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0

.csparam vdd_level={vdd}

.control
set num_threads=1
foreach code 1 2
  alter vd0 dc = ($code % 2) * vdd_level
  alter vd1 dc = (floor($code / 2) % 2) * vdd_level
  op

* the two sides carry the same current, so the lower drain-source voltage is on the side whose load sits higher
  let vsd_a = v(xdut.xbuffer.xota.cs) - v(xdut.xbuffer.xota.da)
  let vsd_b = v(xdut.xbuffer.xota.cs) - v(xdut.xbuffer.xota.db)
  let vsd = vsd_a
  if vsd_b < vsd_a
    let vsd = vsd_b
  end
  echo "pair_vsd_$code = $&vsd"
  destroy
end
.endc
.end
