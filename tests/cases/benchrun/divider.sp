* half of vdd from a resistor divider
Xhalf vdd 0 mid halver
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
let half = v(mid)
echo "half = $&half"
.endc
.end
