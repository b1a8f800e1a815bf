* hfus_lna signal path, ideal bias stand-in that follows VDD
.param r4=220 rf2=490 rsh=200 re=10 it=1m ip1=1.6m in4=2.5m ipz=2m vb1c=1.65 vb2c=1.45 vgm1c=3.1

* scale every bias with the supply
* Each ideal current source also gets a soft 0.1 V compliance, so that it cannot drive a node past its rail during the ramp.
ben ven 0 v = min(max(v(vdd)/{vdd_nom}, 0), 1)

* main
xq1 c1 x e1 0 npn13G2 Nx=4
ve1 e1 0 0
xq1c n1 vb1c c1 0 npn13G2 Nx=1
xm1c y vgm1c n1 0 sg13_hv_nmos w=20u l=0.45u ng=2
bp1 vdd y i = {ip1}*v(ven)*tanh((v(vdd)-v(y))/0.1)

* feedback with diode level shift and tap sink
rsh y a {rsh}
xd1 a a b 0 npn13G2 Nx=1
xd2 b b s 0 npn13G2 Nx=1
bnt s 0 i = {it}*v(ven)*tanh(v(s)/0.1)
rf2 s x {rf2}

* aux
xq2a c2 x e2 0 npn13G2 Nx=9
xq2b c2 x e2 0 npn13G2 Nx=9
xq2c c2 x e2 0 npn13G2 Nx=9
xq2d c2 x e2 0 npn13G2 Nx=9
re e2 0 {re}
xq2ca k2 vb2c c2 0 npn13G2 Nx=9
xq2cb k2 vb2c c2 0 npn13G2 Nx=9
xq2cc k2 vb2c c2 0 npn13G2 Nx=9
xq2cd k2 vb2c c2 0 npn13G2 Nx=9

* combiner
xm4 vdd y zp 0 sg13_hv_nmos w=150u l=0.45u ng=10
bn4 zp 0 i = {in4}*v(ven)*tanh(v(zp)/0.1)
r4 zp z {r4}
bpz vdd z i = {ipz}*v(ven)*tanh((v(vdd)-v(z))/0.1)

* bias voltages
bvb1 vb1c 0 v = {vb1c}*v(ven)
bvb2 vb2c 0 v = {vb2c}*v(ven)
bvg1 vgm1c 0 v = {vgm1c}*v(ven)

* load
rl z 0 10k
cl z 0 1p
