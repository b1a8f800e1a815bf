Q2C headroom at power-up, ideal bias stand-in, fast corner -20 C
.lib cornerHBT.lib hbt_bcs
.lib cornerMOShv.lib mos_ff
.temp -20
.param vdd_nom=3.465
.include signal_path.inc

* connect Q2C's collector straight to Z
vk2 z k2 0
.include bench.inc
.end
