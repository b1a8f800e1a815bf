Input match with P1 PTAT and NT flat or PTAT, typical
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.param vdd_nom=3.3
.include signal_path.inc
vk2 z k2 0
vdd vdd 0 dc {vdd_nom}
vs emf m 0 ac 1
vp m 0 dc 0
rsrc emf in 50
cc in x 10n

.control
set num_threads=1
set temps = ( 27 -20 -20 )
set ip1s = ( 1.55e-3 1.307e-3 1.307e-3 )
set its = ( 1.0e-3 1.0e-3 0.843e-3 )

* run 27 C, then -20 C with P1 PTAT and NT flat, then both PTAT
foreach k 1 2 3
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
