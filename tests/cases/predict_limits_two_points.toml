# Limits with one corner at two temperatures, for the prediction check
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 3.135
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"
about = "Gain from source EMF"
at = {temp = [85, -20]}

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -12
unit = "dB"
about = "Input reflection in 50 ohm"
at = {temp = [-20]}

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 3.5
unit = "dB"
about = "Noise figure at 80 MHz"
