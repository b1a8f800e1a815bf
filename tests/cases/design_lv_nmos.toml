# Cascode with a thin-oxide nmos, which no device cell draws
block = "small"
kit = "ihp-sg13g2"

[[cell]]
name = "pair"
ports = ["IN", "OUT", "VG", "VSS"]

[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = { c = "N1", b = "IN", e = "VSS", bn = "VSS" }
params = { Nx = "2", le = "0.9u", we = "0.07u" }

[[cell.device]]
name = "M1"
model = "sg13_lv_nmos"
pins = { d = "OUT", g = "VG", s = "N1", b = "VSS" }
params = { w = "10u", l = "0.13u", ng = "2" }

[cell.current_ma]
IN = 0.1
OUT = 1.0
VG = 0.1
N1 = 1.0
VSS = 1.0
