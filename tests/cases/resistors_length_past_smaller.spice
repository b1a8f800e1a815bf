* stage in extracted form: RE's L 1.002 % under
.subckt stage IN OUT VSS
X0 E1 VSS VSS rppd l=0.49499u w=20u b=0
X1 IN OUT VSS rsil l=10u w=1u b=0
X2 OUT IN E1 VSS npn13g2 nx=2
.ends stage
