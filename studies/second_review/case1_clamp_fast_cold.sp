Q2C headroom with a VBE multiplier across Q2C, ideal bias stand-in, fast corner -20 C
.lib cornerHBT.lib hbt_bcs
.lib cornerMOShv.lib mos_ff
.temp -20
.param vdd_nom=3.465
.include signal_path.inc
vk2 z k2 0

* add the VBE multiplier across Q2C
.include clamp.inc

* use gear, the trapezoidal rule stalls on the positive pulse edge here
.options method=gear
.include bench.inc
.end
