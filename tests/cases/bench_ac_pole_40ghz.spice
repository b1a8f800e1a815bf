* Stand-in for the ac bench: a pole at 40 GHz behind a buffer, inside the 50 GHz sweep
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 75
egain drive VSS IN VSS 4
rpole drive pole 100
cpole pole VSS 39.788736f
ebuffer OUT VSS pole VSS 1
.ends hfus_lna
