Q2C headroom with PZ at 1 mA, ideal bias stand-in, fast corner -20 C
.lib cornerHBT.lib hbt_bcs
.lib cornerMOShv.lib mos_ff
.temp -20
.param vdd_nom=3.465
.include signal_path.inc

* connect Q2C's collector straight to Z
vk2 z k2 0

* lower the rest point of Q2C by taking less of IC2 from PZ
.param ipz=1m
.include bench.inc
.end
