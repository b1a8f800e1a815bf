# Device with its base left open
block = "small"
kit = "ihp-sg13g2"

[[cell]]
name = "pair"
ports = ["OUT", "VSS"]

[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = { c = "OUT", e = "VSS", bn = "VSS" }
params = { Nx = "2" }

[cell.current_ma]
OUT = 1.0
VSS = 1.0
