# Limits whose rows name no temperature, for the prediction check
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"
about = "Gain from source EMF"
