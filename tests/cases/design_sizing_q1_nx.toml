# Design case: Q1 with an Nx that the tables do not hold
block = "hfus_lna"
kit = "ihp-sg13g2"

[sizing]
topology = "noise_cancelling_shunt_feedback"
limits = "signoff/hfus_lna.limits.toml"
q1_nx = 5
q1c_nx = 1
q2_units = 4
q2_nx = 9
q2c_nx = 9
diode_nx = 1
tap_current_ma = 1.0
pz_share = 1.0
follower_current_ma = 1.0
core_current_ua = 50.0
core_ratio = 8
q1_emitter_ohm = 0.5
q2_emitter_ohm = 2.0
pz_bulk = "vdd"
