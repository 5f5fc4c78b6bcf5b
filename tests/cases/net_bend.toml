# hand-placed net for the extract tests
name = "a"
class = "data"
seed = "cases"
box_um = 20.0
layers = ["M2", "M3"]

[[pin]]
instance = "d_a"
cell = "INVx1_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 0.0

[[pin]]
instance = "s_a_0"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 12.0
y = 8.0

[[node]]
name = "n1"
layer = "M2"
x = 0.0
y = 0.0

[[node]]
name = "n2"
layer = "M2"
x = 12.0
y = 0.0

[[node]]
name = "n3"
layer = "M3"
x = 12.0
y = 0.0

[[node]]
name = "n4"
layer = "M3"
x = 12.0
y = 8.0

[[segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 12.0

[[segment]]
layer = "M3"
start = "n3"
end = "n4"
length = 8.0

[[via]]
start = "n2"
end = "n3"
cuts = ["V2"]

[[via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[via]]
start = "p1"
end = "n4"
cuts = ["V1", "V2"]
