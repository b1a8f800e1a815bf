* stage in extracted form: RE's W exactly 1 % over
.subckt stage IN OUT VSS
X0 E1 VSS VSS rppd l=0.5u w=2.02e-5 b=0
X1 IN OUT VSS rsil l=10u w=1u b=0
X2 OUT IN E1 VSS npn13g2 nx=2
.ends stage
