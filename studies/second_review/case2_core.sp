Constant-gm core without a start-up branch, slow corner -20 C
.lib cornerHBT.lib hbt_wcs
.lib cornerMOShv.lib mos_ss
.temp -20
.param vdd_nom=3.135 rref=540

* npn13G2 pair at 1:8 with the reference resistor
xqa na na 0 0 npn13G2 Nx=1
xqb cb na eb 0 npn13G2 Nx=8
rref eb er {rref}
vref er 0 0

* hv cascode holds QB's collector below 1.5 V
xmnb db vgc cb 0 sg13_hv_nmos w=10u l=0.45u ng=1
bvgc vgc 0 v = 1.8*min(max(v(vdd)/{vdd_nom}, 0), 1)

* hv pmos mirror, diode on the resistor side
xmpb db db vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xmpa na db vdd vdd sg13_hv_pmos w=20u l=1u ng=2

vdd vdd 0 dc {vdd_nom}

* use gear, the trapezoidal rule stalls where the core starts
.options method=gear reltol=1e-4

.control
set num_threads=1

* find the DC solution that op, ac and noise start from
op
let icore_ua = 1e6*i(vref)
print icore_ua v(na) v(cb)

* supply ramp in 1 us
alter vdd pwl = [ 0 0 1e-6 3.135 1 3.135 ]
tran 10n 20u
let icore_ua = 1e6*i(vref)
meas tran fast_ramp_icore_ua find icore_ua at=20u
meas tran fast_ramp_t_start when icore_ua=82 cross=1

* supply ramp in 100 us
alter vdd pwl = [ 0 0 100e-6 3.135 1 3.135 ]
tran 10n 300u 0 50n
let icore_ua = 1e6*i(vref)
meas tran slow_ramp_icore_ua find icore_ua at=300u
meas tran slow_ramp_t_start when icore_ua=82 cross=1
meas tran slow_ramp_vdd_start find v(vdd) when icore_ua=82 cross=1
.endc
.end
