* chain, in the form of an extraction with wire pieces
.subckt chain vss vref t1 t2 t3
X0 vss__1 vss__1 vss__2 rppd l=0.1228m w=0.5u b=0 postsim=1
R1 vss__1 t1 10k
Rw0 vss vss__1 0.5
Rw1 t1 t1__1 2k
R2 t1__1 t2 8k
R3 t2 t3__2 10k
Rw2 t3__2 t3 0.25
R4 t3 vref 10k
Xs t2 g dac vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Cw0 t1 vss 4.2e-15
Cw1 net_1 t2 1e-17
Rfloat0 net_1 0 1e15
.ends chain
