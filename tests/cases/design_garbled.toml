# Garbled design file
block = "small"
kit = "ihp-sg13g2"
[[cell]
name = "pair"
ports = ["IN", "OUT"
