* stage in extracted form: a wire resistor joins E1 and VSS
.subckt stage IN OUT VSS
X0 E1 VSS VSS rppd l=0.5u w=20u b=0
X1 IN OUT VSS rsil l=10u w=1u b=0
Rw0 E1 e1__emitter0xt0 7.39104
Rw1 e1__emitter0xt0 VSS 2.5
.ends stage
