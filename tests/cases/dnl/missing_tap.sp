* t2 is not drawn: one 20k resistor spans t1 to t3, and the taps are inner nets as in ladder_dac
.subckt chain vss vref
R1 vss t1 10k
R2 t1 t3 20k
R4 t3 vref 10k
.ends chain
