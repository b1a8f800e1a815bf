* Stand-in for the ac bench: 5 pF across 75 ohm at IN, so S11 is worst at the high band edge
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 75
cin IN VSS 5p
egain drive VSS IN VSS 4
rout drive OUT 100
cpole OUT VSS 2p
.ends hfus_lna
