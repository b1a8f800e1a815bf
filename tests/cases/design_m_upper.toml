# Device with an M multiplier in upper case
block = "small"
kit = "ihp-sg13g2"

[[cell]]
name = "pair"
ports = ["IN", "OUT", "VSS"]

[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = { c = "OUT", b = "IN", e = "VSS", bn = "VSS" }
params = { Nx = "2", M = "4" }

[cell.current_ma]
IN = 0.1
OUT = 1.0
VSS = 1.0
