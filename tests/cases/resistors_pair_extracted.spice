* pair in extracted form, for the end-to-end run of the binary
.subckt pair IN OUT VSS
X0 VSS__label2xt0 e1__emitter0xt0 VSS rppd l=1u w=2u b=0 postsim=1
X1 OUT IN e1 VSS npn13g2 nx=2
Rw0 e1 e1__emitter0xt0 3.1
Rw1 VSS VSS__label2xt0 1.7
.ends pair
