* three 10k units and a 5k unit at the bottom, taps t1 to t3
.subckt chain vss vref t1 t2 t3
R1 vss t1 5k
R2 t1 t2 10k
R3 t2 t3 10k
R4 t3 vref 10k
.ends chain
