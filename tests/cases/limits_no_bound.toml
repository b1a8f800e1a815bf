# Limits case: a row that gives neither a min nor a max
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = {rsource = 50}

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
unit = "dB"
about = "Noise figure at 80 MHz"
at = {temp = [27]}
