Q2C headroom at power-up, ideal bias stand-in, typical 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.param vdd_nom=3.3
.include signal_path.inc

* connect Q2C's collector straight to Z
vk2 z k2 0
.include bench.inc
.end
