* stage in extracted form: an instance with no model
.subckt stage IN OUT VSS
X0 l=0.5u w=20u b=0
X1 IN OUT VSS rsil l=10u w=1u b=0
.ends stage
