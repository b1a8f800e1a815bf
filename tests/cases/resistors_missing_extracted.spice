* stage in extracted form: RE left out
.subckt stage IN OUT VSS
X1 IN OUT VSS rsil l=10u w=1u b=0
X2 OUT IN E1 VSS npn13g2 nx=2
.ends stage
