[block]
x = 0.0
y = 0.0
width = 200.0
height = 150.0

[coil_lg]
file = "../../../coils/coil_lg.toml"
x = -240.0
y = 0.0
rotation = 90
winding = "clockwise"

[coil_ls]
file = "../../../coils/coil_ls.toml"
x = -150.0
y = -200.0
rotation = 90
winding = "counterclockwise"

[coil_ld]
file = "../../../coils/coil_ld.toml"
x = 255.0
y = 0.0
rotation = 0
winding = "clockwise"
