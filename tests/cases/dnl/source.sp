* a voltage source across a unit, which the script does not model
.subckt chain vss vref t1 t2 t3
R1 vss t1 10k
R2 t1 t2 10k
R3 t2 t3 10k
R4 t3 vref 10k
V1 t2 t1 0.1
.ends chain
