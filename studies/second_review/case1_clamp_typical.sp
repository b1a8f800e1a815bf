Q2C headroom with a VBE multiplier across Q2C, ideal bias stand-in, typical 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.param vdd_nom=3.3
.include signal_path.inc
vk2 z k2 0

* add the VBE multiplier across Q2C
.include clamp.inc
.include bench.inc
.end
