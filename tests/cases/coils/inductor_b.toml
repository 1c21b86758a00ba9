# inductor B of Krafesik and Dawson, Figure 4: gold on GaAs over a ground plane
outer = 715.0
width = 20.0
spacing = 20.0
turns = 7
layer = "metal"
height = 254.0        # 10 mil substrate

[stack]
process = "dielectric"
permittivity = 12.9
thickness = 1.3
conductivity = 4.1e7  # gold, S/m
