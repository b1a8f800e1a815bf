# Limits case: a corner whose process is a corner name, not a MOS corner
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "typical"
vdd = 3.3
temp = 27
params = {rsource = 50}

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"
about = "Gain from source EMF"
at = {temp = [27]}
