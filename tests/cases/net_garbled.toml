# net description with a broken pin table
name = "g"
class = "data"
seed = "t"
box_um = 20.0
layers = ["M2", "M3"]

[[pin]
instance = "d_g"
