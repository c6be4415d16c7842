* a divider left to take every core
Xhalf vdd 0 mid halver
Vdd vdd 0 {vdd}
.control
op
let half = v(mid)
echo "half = $&half"
.endc
.end
