# Coupling capacitor, whose plates lie above the device-cell access
block = "small"
kit = "ihp-sg13g2"

[[cell]]
name = "pair"
ports = ["IN", "OUT", "VSS"]

[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = { c = "OUT", b = "B1", e = "VSS", bn = "VSS" }
params = { Nx = "2", le = "0.9u", we = "0.07u" }

[[cell.device]]
name = "C1"
model = "cap_cmim"
pins = { PLUS = "IN", MINUS = "B1" }
params = { w = "10u", l = "10u" }

[cell.current_ma]
IN = 0.1
B1 = 0.1
OUT = 1.0
VSS = 1.0
