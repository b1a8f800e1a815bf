* Stand-in for the ac bench: 75 ohm at IN, gain 4 and a pole at OUT with the bench load
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 75
egain drive VSS IN VSS 4
rout drive OUT 100
cpole OUT VSS 3p
.ends hfus_lna
