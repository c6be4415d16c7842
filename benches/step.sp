* code steps 0 to 15 and 15 to 0 of the gate-bias generator
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Cload out 0 {cload}

* code 0 until 20 us, 15 until 40 us, then 0
Vd0 d0 0 pwl(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
Vd1 d1 0 pwl(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
Vd2 d2 0 pwl(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
Vd3 d3 0 pwl(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)

.csparam lsb={vref/16}
.csparam top={15*vref/16}

.control
set num_threads=1
tran 5n 60u

* end values against the codes' ideal values
meas tran v_top find v(out) at=39.9u
meas tran v_bottom find v(out) at=59.9u
let end_error = abs(v_top - top)/lsb
if abs(v_bottom)/lsb > end_error
  let end_error = abs(v_bottom)/lsb
end
echo "end_error = $&end_error"

* A stuck or latched output also stays inside a band round its own final value, so the settling
* times are measured only when both end values are right.
if end_error > 0.25
  echo "no t_settle: the end error exceeds 0.25 LSB"
else
  let band = 0.5*lsb
  let error_up = abs(v(out) - v_top)
  let error_down = abs(v(out) - v_bottom)
  meas tran cross_up when error_up=band fall=last from=20u to=40u
  meas tran cross_down when error_down=band fall=last from=40u to=60u
  let t_up = 1e6*(cross_up - 20u)
  let t_down = 1e6*(cross_down - 40u)
  let t_settle = t_up
  if t_down > t_up
    let t_settle = t_down
  end
  echo "t_up = $&t_up"
  echo "t_down = $&t_down"
  echo "t_settle = $&t_settle"
end
.endc
.end
