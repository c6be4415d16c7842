* three 10k units and a 5k unit between t2 and t3
.subckt chain vss vref t1 t2 t3
R1 vss t1 10k
R2 t1 t2 10k
R3 t2 t3 5k
R4 t3 vref 10k
.ends chain
