# Garbled design file
block = "small"
kit = "ihp-sg13g2"
rsource = 50.0
[[cell]
name = "pair"
ports = ["IN", "OUT"
