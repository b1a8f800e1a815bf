* stage schematic netlist with no resistors
.subckt stage X Y VSS
XQ1 Y X VSS VSS npn13G2 Nx=4 le=0.9u we=0.07u
.ends stage
