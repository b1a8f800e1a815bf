# Floorplan for the layout tests

[main_stage]
rows = [["Q1", "Q1C", "M1C"]]
spacing = 1.0
channels = { VSS = 0, X = 0, VB1 = 0, C1 = 1, N1 = 1, Y = 1, VG1 = 1 }

[aux_stage]
rows = [["RE_1", "RE_2", "RE_3", "RE_4"], ["Q2_1", "Q2C_1", "Q2C_2", "Q2_2", "Q2_3", "Q2C_3", "Q2C_4", "Q2_4"]]
spacing = 0.0
channels = { E2_1 = 1, E2_2 = 1, E2_3 = 1, E2_4 = 1, VSS = 1, X = 1, VB2 = 1, C2 = 2, Z = 2 }
