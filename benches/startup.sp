* start-up of the gate-bias generator at code 8: fast vdd ramp, en rising with vdd steady, slow vdd ramp
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vref vref 0 {vref}
Cload out 0 {cload}

* vdd rises from vdd_start to {vdd} over ramp; en follows vdd, from en_at on when en_start is 0
.param ramp=1u vdd_start=0 en_start=1 en_at=1n
Vdd vdd 0 pwl(0 {vdd_start} {ramp} {vdd})
Venable enable 0 pwl(0 {en_start} {en_at} {en_start} {en_at + 10n} 1)
Ben en 0 v=v(vdd)*v(enable)
Bib0 ib0 0 v={ib-2*floor(ib/2)}*v(vdd)
Bib1 ib1 0 v={floor(ib/2)}*v(vdd)
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Bd3 d3 0 v=v(vdd)

.csparam lsb={vref/16}
.csparam vdd_level={vdd}
.csparam target={8*vref/16}

.control
set num_threads=1
let band = 0.5*lsb
let end_error = 0

* fast ramp, timed from the start of the ramp against the final value
tran 10n 40u
meas tran v_end find v(out) at=39.9u
let error = abs(v_end - target)/lsb
echo "end_error_fast = $&error"
if error > end_error
  let end_error = error
end
if error > 0.25
  echo "no t_ready: the end value misses 8 x vref/16 by more than 0.25 LSB"
else
  let settle = abs(v(out) - v_end)
  meas tran cross when settle=band fall=last
  let t_ready = 1e6*cross
  echo "t_ready = $&t_ready"
end

* enable with vdd steady: en low for 20 us, then en rises
alterparam ramp=1n
alterparam vdd_start=$&vdd_level
alterparam en_start=0
alterparam en_at=20u
reset
tran 10n 60u
meas tran out_low_max max v(out) from=15u to=20u
meas tran out_low_min min v(out) from=15u to=20u
let vout_en_low = 1e3*abs(out_low_max)
if abs(out_low_min) > abs(out_low_max)
  let vout_en_low = 1e3*abs(out_low_min)
end
echo "vout_en_low = $&vout_en_low"
meas tran v_end find v(out) at=59.9u
let error = abs(v_end - target)/lsb
echo "end_error_en = $&error"
if error > end_error
  let end_error = error
end
if error > 0.25
  echo "no t_ready_en: the end value misses 8 x vref/16 by more than 0.25 LSB"
else
  let settle = abs(v(out) - target)
  meas tran cross when settle=band fall=last from=20u
  let t_ready_en = 1e6*(cross - 20u)
  echo "t_ready_en = $&t_ready_en"
end

* slow ramp of 10 ms, timed from the end of the ramp
alterparam ramp=10m
alterparam vdd_start=0
alterparam en_start=1
alterparam en_at=1n
reset
tran 1u 10.04m 0 1u
meas tran v_end find v(out) at=10.0399m
let error = abs(v_end - target)/lsb
echo "end_error_slow = $&error"
if error > end_error
  let end_error = error
end
if error > 0.25
  echo "no t_ready_slow: the end value misses 8 x vref/16 by more than 0.25 LSB"
else
  let settle = abs(v(out) - target)
  meas tran cross when settle=band fall=last
  let t_ready_slow = 1e6*(cross - 10m)
  if t_ready_slow < 0
    let t_ready_slow = 0
  end
  echo "t_ready_slow = $&t_ready_slow"
end

echo "end_error = $&end_error"
.endc
.end
