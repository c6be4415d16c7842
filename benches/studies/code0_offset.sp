* code-0 edges of the buffer with an offset vos in series with its input, driven by an ideal DAC source
Xdut vdd 0 inp out out d0 d1 d2 d3 ib0 ib1 en ibias buffer
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Cload out 0 {cload}

* ideal DAC: code 0 until 20 us, 15 until 40 us, then 0
Vcode code 0 pwl(0 0 20u 0 20.001u 1 40u 1 40.001u 0)
Bdac dac 0 v={15*vref/16}*v(code)
Vos inp dac {vos}
Bd0 d0 0 v={vdd}*v(code)
Bd1 d1 0 v={vdd}*v(code)
Bd2 d2 0 v={vdd}*v(code)
Bd3 d3 0 v={vdd}*v(code)

.csparam lsb={vref/16}
.csparam top={15*vref/16}

.control
set num_threads=1
tran 5n 60u

* end values against the codes' ideal values, offset not taken out
meas tran v_top find v(out) at=39.9u
meas tran v_bottom find v(out) at=59.9u
let end_up = abs(v_top - top)/lsb
let end_down = abs(v_bottom)/lsb
echo "end_up = $&end_up"
echo "end_down = $&end_down"

* Each edge is timed only when it ends on its code, as a latched output also stays inside its band.
let band = 0.5*lsb
if end_up > 0.25
  echo "no t_up: out ends more than 0.25 LSB from code 15"
else
  let away_up = abs(v(out) - v_top)
  meas tran cross_up when away_up=band fall=last from=20u to=40u
  let t_up = 1e6*(cross_up - 20u)
  echo "t_up = $&t_up"
end
if end_down > 0.25
  echo "no t_down: out ends more than 0.25 LSB from code 0"
else
  let away_down = abs(v(out) - v_bottom)
  meas tran cross_down when away_down=band fall=last from=40u to=60u
  let t_down = 1e6*(cross_down - 40u)
  echo "t_down = $&t_down"
end
.endc
.end
