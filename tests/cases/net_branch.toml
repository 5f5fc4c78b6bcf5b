# hand-placed net for the extract tests
name = "b"
class = "data"
seed = "cases"
box_um = 20.0
layers = ["M2", "M3"]

[[pin]]
instance = "d_b"
cell = "INVx1_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 4.0

[[pin]]
instance = "s_b_0"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 10.0
y = 4.0

[[pin]]
instance = "s_b_1"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p2"
x = 6.0
y = 15.0

[[node]]
name = "n1"
layer = "M2"
x = 0.0
y = 4.0

[[node]]
name = "n2"
layer = "M2"
x = 6.0
y = 4.0

[[node]]
name = "n3"
layer = "M2"
x = 10.0
y = 4.0

[[node]]
name = "n4"
layer = "M3"
x = 6.0
y = 4.0

[[node]]
name = "n5"
layer = "M3"
x = 6.0
y = 15.0

[[segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 6.0

[[segment]]
layer = "M2"
start = "n2"
end = "n3"
length = 4.0

[[segment]]
layer = "M3"
start = "n4"
end = "n5"
length = 11.0

[[via]]
start = "n2"
end = "n4"
cuts = ["V2"]

[[via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[via]]
start = "p1"
end = "n3"
cuts = ["V1"]

[[via]]
start = "p2"
end = "n5"
cuts = ["V1", "V2"]
