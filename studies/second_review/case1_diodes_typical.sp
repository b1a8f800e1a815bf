Q2C headroom with two diodes across Q2C, ideal bias stand-in, typical 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.param vdd_nom=3.3
.include signal_path.inc
vk2 z k2 0

* clamp Q2C's collector to its emitter with two diode-connected units
xdc1 k2 k2 dc 0 npn13G2 Nx=9
xdc2 dc dc c2 0 npn13G2 Nx=9
.include bench.inc
.end
