Q2C headroom with an hv cascode above Q2C, ideal bias stand-in, typical 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.param vdd_nom=3.3
.include signal_path.inc

* put an hv cascode between Z and Q2C, and lower Q2C's base to make room
.param vb2c=1.30 vg2c=2.2
bvg2 vg2c 0 v = {vg2c}*v(ven)
xm2c z vg2c k2 0 sg13_hv_nmos w=200u l=0.45u ng=20
.control
set num_threads=1

* print the cascode's saturation voltage at rest
op
print @n.xm2c.nsg13_hv_nmos[vdss]
.endc

.include bench.inc
.end
