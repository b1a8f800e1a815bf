* stage schematic netlist for the resistor check tests
.subckt stage IN OUT VSS
XQ1 OUT IN E1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XRE E1 VSS VSS rppd b=0 l=0.5u w=20u
XRF IN OUT VSS rsil b=0 l=10u w=1u
.ends stage
