Q2C headroom with PZ at 1 mA, ideal bias stand-in, typical 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.param vdd_nom=3.3
.include signal_path.inc

* connect Q2C's collector straight to Z
vk2 z k2 0

* lower the rest point of Q2C by taking less of IC2 from PZ
.param ipz=1m
.include bench.inc
.end
