# Design case: cells without a sizing table
block = "hfus_lna"
kit = "ihp-sg13g2"

[[cell]]
name = "main_stage"
ports = ["X", "Y", "VB1", "VG1", "VSS"]

[[cell.device]]
name = "Q1"
model = "npn13G2"
pins = { c = "Y", b = "X", e = "VSS", bn = "VSS" }
params = { Nx = "4", le = "0.9u", we = "0.07u" }
