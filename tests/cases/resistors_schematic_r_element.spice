* stage schematic netlist with a SPICE R element
.subckt stage IN OUT VSS
XQ1 OUT IN E1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
RE E1 VSS 10
.ends stage
