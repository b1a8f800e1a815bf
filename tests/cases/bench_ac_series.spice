* Stand-in for the ac bench: 100 pF in series with 75 ohm at IN, so gain and S11 are worst at the low band edge
* The 1 Gohm gives IN a DC path.
.subckt hfus_lna IN OUT VDD VSS
rbias IN VSS 1g
cin IN inner 100p
rin inner VSS 75
egain drive VSS inner VSS 4
rout drive OUT 100
cpole OUT VSS 1p
.ends hfus_lna
