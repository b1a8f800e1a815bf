# Limits case: a corner whose params lack rsource
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = {rload = 10000, cload = 1e-12}

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"
about = "Gain from source EMF"
at = {temp = [27]}
