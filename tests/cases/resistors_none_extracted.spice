* stage in extracted form with wire resistors and no kit resistors
.subckt stage X Y VSS
XQ1 y__label1xt0 X VSS VSS npn13g2 nx=4
Rw0 Y y__label1xt0 9.83161
Cw0 X VSS 6.9e-15
Rfloat0 net_2 0 1e15
.ends stage
