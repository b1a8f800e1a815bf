* Stand-in for the op bench: a 1100 ohm string from VDD with taps at 1.8, 0.9 and 0.3 V
.subckt hfus_lna VDD IN OUT VSS
rtop VDD a 500
xmain a VSS string
rin IN VSS 50
rout OUT VSS 1k
.ends hfus_lna

.subckt string top bottom
rcollector top c1 300
rmiddle c1 e1 200
remitter e1 bottom 100
.ends string
