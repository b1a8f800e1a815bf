* stage in extracted form: RE with no l
.subckt stage IN OUT VSS
X0 E1 VSS VSS rppd w=20u b=0
X1 IN OUT VSS rsil l=10u w=1u b=0
.ends stage
