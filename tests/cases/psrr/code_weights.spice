* stand-in for the gate-bias generator whose out follows its code inputs with fixed weights, for the psrr bench
.subckt gatebias vdd vss vref d0 d1 d2 d3 ib0 ib1 en out
Bout out vss V = 0.01*(v(d0, vss) + v(d1, vss) + v(d2, vss)) - 0.01*WEIGHT*v(d3, vss)
Rvref vref vss 1meg
.ends gatebias
