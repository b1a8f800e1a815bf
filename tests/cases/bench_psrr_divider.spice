* Stand-in for the psrr bench: OUT divides 1 kohm from IN against 100 kohm from VDD
.subckt hfus_lna IN OUT VDD VSS
rin IN VSS 50
esignal signal VSS IN VSS 1
esupply supply VSS VDD VSS 1
rsignal signal OUT 1k
rsupply supply OUT 100k
.ends hfus_lna
