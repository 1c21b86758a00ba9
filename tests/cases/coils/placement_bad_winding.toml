[subcircuit]
name = "ensil_coils"
ports = ["RFIN", "GIN", "SRC", "VSS", "VDD", "DRN"]
ground = "VSS"

[block]
x = 0.0
y = 0.0
width = 200.0
height = 150.0

[coil_lg]
file = "../../../coils/coil_lg.toml"
p1 = "RFIN"
p2 = "GIN"
x = -240.0
y = 0.0
rotation = 90
winding = "clockwise"

[coil_ls]
file = "../../../coils/coil_ls.toml"
p1 = "SRC"
p2 = "VSS"
x = 0.0
y = -262.5
rotation = 90
winding = "counterclockwise"

[coil_ld]
file = "../../../coils/coil_ld.toml"
p1 = "VDD"
p2 = "DRN"
x = 255.0
y = 0.0
rotation = 0
winding = "left"
