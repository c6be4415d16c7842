* an rppd unit without its length
.subckt chain vss vref t1 t2 t3
X1 vss t1 vss rppd w=0.5u l=122.8u b=0 m=1
X2 t1 t2 vss rppd w=0.5u b=0 m=1
X3 t2 t3 vss rppd w=0.5u l=122.8u b=0 m=1
X4 t3 vref vss rppd w=0.5u l=122.8u b=0 m=1
.ends chain
