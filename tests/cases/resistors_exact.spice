* stage in extracted form: split nets, swapped ends, other case, continuation lines
.SUBCKT stage IN OUT VSS
X0 VSS__label1xt0 e1__emitter0xt0 VSS__label1xt1 RPPD L=0.5u
* a comment between a line and its continuation
+ W = 20U b=0 postsim=1 $ ends swapped
X1 out__r1 in__r1 vss rsil l=10u w=1u b=0 ; ends swapped
X2 out IN e1 VSS npn13g2 nx=2
Rw0 e1 e1__emitter0xt0 7.39104
Rw1 VSS VSS__label1xt0 2.51616
Rw2 VSS__label1xt0 VSS__label1xt1 60.0508
Rw3 OUT out__r1 1.2
Rw4 in__r1 IN 3.4
Cw0 IN VSS 3.9e-14
Cw1 e1__emitter0xt0 net_1 5.1e-16
Rfloat0 e1__emitter0xt0 0 1e15
Rfloat1 VSS 0 1e15
Rfloat2 net_1 0 1e15
.ENDS stage
