* Stand-in for the hd2 bench: OUT = 5 v + 5 v^2 + (187.5) v^3, whose swing lands 1.5 % above vout_pp
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 50
bcubic OUT VSS v = 5 * v(IN, VSS) + 5 * v(IN, VSS) * v(IN, VSS) + (187.5) * v(IN, VSS) * v(IN, VSS) * v(IN, VSS)
.ends hfus_lna
