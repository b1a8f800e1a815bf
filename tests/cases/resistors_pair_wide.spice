* pair in extracted form with R1 drawn 5 % wide
.subckt pair IN OUT VSS
X0 VSS e1 VSS rppd l=1u w=2.1u b=0 postsim=1
X1 OUT IN e1 VSS npn13g2 nx=2
.ends pair
