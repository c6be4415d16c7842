.subckt halver top bottom mid
R1 top mid 10k
R2 mid bottom 10k
.ends halver
