# Limits case: a row that gives both a min and a max
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = {rsource = 50}

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
max = 30
unit = "dB"
about = "Gain from source EMF"
at = {temp = [27]}
