* Q2C headroom bench, small-signal rows, power-up and input pulses
vdd vdd 0 dc {vdd_nom}
vs emf m 0 ac 1 sin(0 0 80e6)
vp m 0 dc 0
rsrc emf in 50
cc in x 10n
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1

* rest point
op
let vce_q2c = v(k2)-v(c2)
let vce_q2 = v(c2)-v(e2)
let vce_q1c = v(n1)-v(c1)
let idd_ma = -1000*i(vdd)
let vds_cascode = v(z)-v(k2)
let vnom = v(vdd)
set vnom = $&vnom
print vce_q2c vce_q2 vce_q1c vds_cascode idd_ma v(x) v(y) v(z)

* gain and match from 30 to 100 MHz
ac lin 15 30e6 100e6
let gain_db = db(v(z))
let s11_db = db(2*v(in)-1)
meas ac gain_min_db min gain_db
meas ac s11_max_db max s11_db
meas ac gain_80_db find gain_db at=80e6
meas ac s11_80_db find s11_db at=80e6

* HD2 at 80 MHz for 200 mVpp at Z
ac lin 1 80e6 80e6
let amp = 0.1/mag(v(z))
alter vs sin = [ 0 $&amp 80e6 ]
tran 0.02n 300n 200n
fourier 80e6 v(z)
let hd2_dbc = db(fourier11[1][2]/fourier11[1][1])
let vce_q2c = v(k2)-v(c2)
let vds_cascode = v(z)-v(k2)
print hd2_dbc
meas tran hd2_vce_q2c_min min vce_q2c
meas tran hd2_vce_q2c_max max vce_q2c
meas tran hd2_vds_cascode_min min vds_cascode
alter vs sin = [ 0 0 80e6 ]

* relax the tolerances, since the HD2 run's settings stall on the pulse edges
option reltol=1e-4 abstol=1e-12 vntol=1e-6

* power-up in 1 us with the coupling capacitor discharged
alter vdd pwl = [ 0 0 1e-6 $vnom ]
tran 5n 60u 0 20n
let vce_q2c = v(k2)-v(c2)
let vce_q2 = v(c2)-v(e2)
let vce_q1c = v(n1)-v(c1)
meas tran pu_vce_q2c_ramp max vce_q2c from=0 to=1u
meas tran pu_vce_q2c_peak max vce_q2c
meas tran pu_vce_q1c_peak max vce_q1c
meas tran pu_vce_q2_peak max vce_q2
meas tran pu_y_peak max v(y)
meas tran pu_x_at_07 when v(x)=0.7 cross=1
meas tran pu_vce_q2c_end find vce_q2c at=60u
alter vdd pwl = [ 0 $vnom 1 $vnom ]

* positive and negative 50 ns pulses on the EMF
alter vp pulse = [ 0 1 1e-6 1e-9 1e-9 50e-9 1 ]
tran 1n 20u 0 5n
let vce_q2c = v(k2)-v(c2)
let vce_q2 = v(c2)-v(e2)
meas tran pos_vce_q2c_peak max vce_q2c
meas tran pos_x_min min v(x)

* find when IN is back within 10 mV of rest
let x_shift = v(x)-v(x)[0]
meas tran pos_x_back_within_10mv when x_shift=-0.01 cross=last
meas tran pos_vce_q2_peak max vce_q2
alter vp pulse = [ 0 -1 1e-6 1e-9 1e-9 50e-9 1 ]
tran 1n 20u 0 5n
let vce_q2c = v(k2)-v(c2)
let vce_q2 = v(c2)-v(e2)
let vce_q1c = v(n1)-v(c1)
meas tran neg_vce_q2c_peak max vce_q2c
meas tran neg_vce_q1c_peak max vce_q1c
meas tran neg_vce_q2_peak max vce_q2
.endc
