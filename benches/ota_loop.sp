* loop gain and systematic offset of the ota alone as a follower, its bias current from an ideal sink on ibias
Xdut vdd 0 inp inn out ibias 0 0 vdd ota
Vdd vdd 0 {vdd}
Vin inp 0 {vref/16}
Cload out 0 {cload}
Vprobe inn out dc 0 ac 1
* The first operating point only reads the temperature. It runs at a nominal 0.25 uA, because at zero bias the
* ota's nodes float and ngspice falls back to a transient; the corner's own current is set before any figure.
Ibias ibias 0 dc 0.25u

.csparam vdd_level={vdd}
.csparam lsb={vref/16}
.csparam setting={ib}

.control
set num_threads=1
* KLU, because with ngspice's default solver some operating points fell back to a transient that stopped before
* the settle flag had charged, and so measured with the bias-line filter bypassed.
option klu
let celsius = -300
let iref = 0
let legs = 0
let bias_amps = 0
let measured = 0
let pm_least = 360
let vos_greatest = 0
let vos_code = 0
let found = 0

* corner from the supply and the temperature
* The deck sees no corner name, so it tells the five corners apart by vdd and by the temperature that a first
* operating point reports. Any other pair gives no current and so no figure.
op
let celsius = @cload[temp]
destroy
if abs(vdd_level - 1.2) < 1e-6 & abs(celsius - 27) < 0.01
  let iref = 0.271e-6
end
if abs(vdd_level - 1.08) < 1e-6 & abs(celsius + 40) < 0.01
  let iref = 0.311e-6
end
if abs(vdd_level - 1.08) < 1e-6 & abs(celsius - 125) < 0.01
  let iref = 0.279e-6
end
if abs(vdd_level - 1.32) < 1e-6 & abs(celsius + 40) < 0.01
  let iref = 0.253e-6
end
if abs(vdd_level - 1.32) < 1e-6 & abs(celsius - 125) < 0.01
  let iref = 0.19e-6
end

* mirror legs against mr1's two fingers
* ma0 is one finger, ma1 one and ma2 two, so the setting ib enables ib + 1 fingers.
if setting = floor(setting) & setting >= 0 & setting <= 3
  let legs = setting + 1
end

if iref > 0 & legs > 0
  let bias_amps = iref * legs / 2
  alter ibias dc = bias_amps
  let bias_ua = 1e6 * bias_amps
  echo "ibias_ua = $&bias_ua"

  foreach code 1 8 15
    alter vin dc = $code * lsb

* A failed operating point or measure leaves no vector and its let fails, so found stays 0.
    let found = 0
    op
    let vos_code = 1e3*(v(out) - v(inp))
    let found = 1 + 0*v(out)
* The filter's bypass must be open, as in the buffer once the settle flag has charged; else the code gives no
* figure.
    if v(xdut.byp) < vdd_level/2
      echo "code $code: the filter's bypass is closed at the operating point"
      let found = 0
    end
    destroy

    ac dec 40 10 1e9
    let gain = -v(out)/v(inn)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac a0_{$code}_db find gain_db at=10
    meas ac ugf_{$code}_hz when gain_db=0 fall=1
    meas ac phase_{$code}_deg find phase at=ugf_{$code}_hz
    let found = found * (1 + 0*phase_{$code}_deg)
    if found
      let pm_code = 180 + phase_{$code}_deg
      echo "pm_$code = $&pm_code"
      echo "vos_$code = $&vos_code"
      let measured = measured + 1
      if pm_code < pm_least
        let pm_least = pm_code
      end
      if abs(vos_code) > vos_greatest
        let vos_greatest = abs(vos_code)
      end
    end
    destroy
  end

  if measured = 3
    echo "pm = $&pm_least"
    echo "vos_abs = $&vos_greatest"
  else
    echo "no pm: an operating point failed or the loop gain does not fall through 0 dB at every code"
  end
else
  echo "no figures: no bias current for vdd $&vdd_level V, $&celsius C and setting $&setting"
end
.endc
.end
