RE as drawn in aux_stage, rppd W = 20 um, L = 0.5 um, res_typ at 27 C
.lib cornerRES.lib res_typ
.temp 27

* feed 1 mA into terminal 1, terminal 2 and the body at ground
ire 0 e2 dc 1m
xre e2 0 0 rppd w=20u l=0.5u b=0

.control
set num_threads=1
op
let re_ohm = v(e2) / 1m
print re_ohm
.endc
.end
