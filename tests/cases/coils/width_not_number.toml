outer = 220.0
width = "ten"
spacing = 2.0
turns = 5.75
layer = "TopMetal2"
height = 766.0

[stack]
process = "sg13g2"
