* Stand-in for the noise bench: 25 ohm series and 100 ohm shunt pad, buffered to OUT
.subckt hfus_lna IN OUT VDD VSS
rseries IN pad 25
rshunt pad VSS 100
ebuffer OUT VSS pad VSS 2
.ends hfus_lna
