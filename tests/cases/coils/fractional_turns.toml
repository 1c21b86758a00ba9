outer = 220.0
width = 10.0
spacing = 2.0
turns = 5.6
layer = "TopMetal2"
height = 766.0

[stack]
process = "sg13g2"
