* gate-bias generator: ladder DAC into the buffer, follower feedback closed at out
.subckt gatebias {{ ports | join(' ') }}
Xdac vss vdd vref d0 d1 d2 d3 dac ladder_dac
Xbuffer vdd vss dac out out d0 d1 d2 d3 ib0 ib1 en ibias buffer
.ends gatebias
