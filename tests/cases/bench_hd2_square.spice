* Stand-in for the hd2 bench: 50 ohm at IN and OUT = 2 V + 5 v + 5 v^2
* The 2 V at OUT is far larger than the second harmonic, as in the block, so a window
* that is not exactly whole periods leaks it into the result.
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 50
bsquare OUT VSS v = 2 + 5 * v(IN, VSS) + 5 * v(IN, VSS) * v(IN, VSS)
.ends hfus_lna
