* half_bottom.sp listed from the top, each resistor with its nodes swapped
.subckt chain vss vref t1 t2 t3
R4 vref t3 10k
R3 t3 t2 10k
R2 t2 t1 10k
R1 t1 vss 5k
.ends chain
