* a divider that prints nothing
Xhalf vdd 0 mid halver
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
.endc
.end
