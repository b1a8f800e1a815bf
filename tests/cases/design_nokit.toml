# Design naming the made-up kit nokit
block = "small"
kit = "nokit"

[[cell]]
name = "pair"
ports = ["IN", "OUT", "VSS"]

[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = { c = "OUT", b = "IN", e = "E1", bn = "VSS" }
params = { Nx = "2", le = "0.9u", we = "0.07u" }

[[cell.device]]
name = "R1"
model = "rppd"
pins = { "1" = "E1", "2" = "VSS", bn = "VSS" }
params = { w = "2u", l = "1u", b = "0" }

[cell.current_ma]
IN = 0.1
OUT = 1.0
E1 = 1.0
VSS = 1.0
