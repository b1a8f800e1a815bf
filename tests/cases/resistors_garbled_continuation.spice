* stage in extracted form: a continuation line with nothing before it
+ l=0.5u w=20u
.subckt stage IN OUT VSS
X1 IN OUT VSS rsil l=10u w=1u b=0
.ends stage
