* t2 reaches only a switch, not the chain
.subckt chain vss vref t1 t2 t3
R1 vss t1 10k
R2 t1 t3 20k
R4 t3 vref 10k
Xs t2 g dac vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends chain
