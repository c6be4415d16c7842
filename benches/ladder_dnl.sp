* DNL of the ladder DAC alone at its dac node, unloaded
Xdut 0 vdd vref d0 d1 d2 d3 dac ladder_dac
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0

.csparam vdd_level={vdd}

.control
set num_threads=1
let vdac = vector(16)
let measured = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vd0 dc = ($code % 2) * vdd_level
  alter vd1 dc = (floor($code / 2) % 2) * vdd_level
  alter vd2 dc = (floor($code / 4) % 2) * vdd_level
  alter vd3 dc = (floor($code / 8) % 2) * vdd_level
  op
  let found = 0
  let found = 1 + 0*v(dac)
  if found
    let vdac[$code] = v(dac)
    let measured = measured + 1
  end
  destroy
end

if measured = 16

* LSB from the end points
  let lsb = (vdac[15] - vdac[0])/15
  let dnl_max = 0
  let dnl_worst = 0
  let code = 1
  while code < 16
    let dnl = (vdac[code] - vdac[code - 1])/lsb - 1
    if abs(dnl) > dnl_max
      let dnl_max = abs(dnl)
      let dnl_worst = dnl
    end
    let code = code + 1
  end
  let lsb_mv = 1e3*lsb
  let v0_mv = 1e3*vdac[0]
  echo "lsb_mv = $&lsb_mv"
  echo "v0_mv = $&v0_mv"
  echo "dnl_worst = $&dnl_worst"
  echo "dnl_max = $&dnl_max"
else
  echo "no dnl_max: the operating point failed at some code"
end
.endc
.end
