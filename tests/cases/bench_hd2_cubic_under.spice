* Stand-in for the hd2 bench: OUT = 5 v + 5 v^2 + (-312.5) v^3, whose swing lands 2.5 % below vout_pp
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 50
bcubic OUT VSS v = 5 * v(IN, VSS) + 5 * v(IN, VSS) * v(IN, VSS) + (-312.5) * v(IN, VSS) * v(IN, VSS) * v(IN, VSS)
.ends hfus_lna
