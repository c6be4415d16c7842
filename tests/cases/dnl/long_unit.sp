* a 15k unit between t1 and t2 among 10k units
.subckt chain vss vref t1 t2 t3
R1 vss t1 10k
R2 t1 t2 15k
R3 t2 t3 10k
R4 t3 vref 10k
.ends chain
