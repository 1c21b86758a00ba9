outer = 715.0
width = 20.0
spacing = 20.0
turns = 7
layer = "metal"
height = 254.0

[stack]
process = "dielectric"
permittivity = 12.9
thickness = 1.3
