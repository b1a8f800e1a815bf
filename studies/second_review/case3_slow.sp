Input match with P1 PTAT and NT flat or PTAT, slow corner, reference resistor 10 % high
.lib cornerHBT.lib hbt_wcs
.lib cornerMOShv.lib mos_ss
.param vdd_nom=3.135
.include signal_path.inc
vk2 z k2 0
vdd vdd 0 dc {vdd_nom}
vs emf m 0 ac 1
vp m 0 dc 0
rsrc emf in 50
cc in x 10n

.control
set num_threads=1
set temps = ( -20 -20 )
set ip1s = ( 1.188e-3 1.188e-3 )
set its = ( 1.0e-3 0.766e-3 )

* run -20 C with P1 PTAT and NT flat, then both PTAT
foreach k 1 2
  alterparam ip1 = $ip1s[$k]
  alterparam it = $its[$k]
  reset
  option temp = $temps[$k]
  echo point $k temp $temps[$k] ip1 $ip1s[$k] it $its[$k]
  op
  let ic1_ma = 1000*i(ve1)
  print ic1_ma
  ac lin 15 30e6 100e6
  let s11_db = db(2*v(in)-1)
  let zin_ohm = mag(50*v(in)/(1-v(in)))
  let gain_db = db(v(z))
  meas ac s11_max_db max s11_db
  meas ac zin_80_ohm find zin_ohm at=80e6
  meas ac gain_min_db min gain_db
end
.endc
.end
