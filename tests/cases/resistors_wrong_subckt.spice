* a netlist of another cell
.subckt other IN OUT VSS
X0 E1 VSS VSS rppd l=0.5u w=20u b=0
X1 IN OUT VSS rsil l=10u w=1u b=0
.ends other
