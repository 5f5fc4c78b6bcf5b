# race written for tests/test_sta.py by itwire.races.dumps: hand-timed cells, 2 um nets on M2
name = "hand"
seed = "hand"
load_cell = "INVx1_ASAP7_75t_R"
load_pin = "A"
load_output = "Y"

[[stage]]
branch = "clock"
instance = "c0"
cell = "BUFx2_ASAP7_75t_R"
input = "A"
output = "Y"
net = "clk0"
sense = "positive_unate"
ties = {}

[[stage]]
branch = "clock"
instance = "c1"
cell = "INVx1_ASAP7_75t_R"
input = "A"
output = "Y"
net = "clk1"
sense = "negative_unate"
ties = {}

[[stage]]
branch = "data"
instance = "d0"
cell = "BUFx2_ASAP7_75t_R"
input = "A"
output = "Y"
net = "dat0"
sense = "positive_unate"
ties = {}

[[stage]]
branch = "data"
instance = "d1"
cell = "AO22x1_ASAP7_75t_R"
input = "A1"
output = "Y"
net = "dat1"
sense = "positive_unate"
ties = {A2 = 1, B1 = 1, B2 = 0}

[[stage]]
branch = "data"
instance = "d2"
cell = "XOR2xp5_ASAP7_75t_R"
input = "A"
output = "Y"
net = "dat2"
sense = "negative_unate"
ties = {B = 1}

[[net]]
name = "clk0"
class = "clock"
seed = "hand"
box_um = 4.0
layers = ["M2"]

[[net.pin]]
instance = "c0"
cell = "BUFx2_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 0.0

[[net.pin]]
instance = "c1"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 2.0
y = 0.0

[[net.node]]
name = "n1"
layer = "M2"
x = 0.0
y = 0.0

[[net.node]]
name = "n2"
layer = "M2"
x = 2.0
y = 0.0

[[net.segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 2.0

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[net.via]]
start = "n2"
end = "p1"
cuts = ["V1"]

[[net]]
name = "clk1"
class = "clock"
seed = "hand"
box_um = 4.0
layers = ["M2"]

[[net.pin]]
instance = "c1"
cell = "INVx1_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 0.0

[[net.pin]]
instance = "cap"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 2.0
y = 0.0

[[net.node]]
name = "n1"
layer = "M2"
x = 0.0
y = 0.0

[[net.node]]
name = "n2"
layer = "M2"
x = 2.0
y = 0.0

[[net.segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 2.0

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[net.via]]
start = "n2"
end = "p1"
cuts = ["V1"]

[[net]]
name = "dat0"
class = "data"
seed = "hand"
box_um = 4.0
layers = ["M2"]

[[net.pin]]
instance = "d0"
cell = "BUFx2_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 0.0

[[net.pin]]
instance = "d1"
cell = "AO22x1_ASAP7_75t_R"
pin = "A1"
direction = "input"
node = "p1"
x = 2.0
y = 0.0

[[net.node]]
name = "n1"
layer = "M2"
x = 0.0
y = 0.0

[[net.node]]
name = "n2"
layer = "M2"
x = 2.0
y = 0.0

[[net.segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 2.0

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[net.via]]
start = "n2"
end = "p1"
cuts = ["V1"]

[[net]]
name = "dat1"
class = "data"
seed = "hand"
box_um = 4.0
layers = ["M2"]

[[net.pin]]
instance = "d1"
cell = "AO22x1_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 0.0

[[net.pin]]
instance = "d2"
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 2.0
y = 0.0

[[net.node]]
name = "n1"
layer = "M2"
x = 0.0
y = 0.0

[[net.node]]
name = "n2"
layer = "M2"
x = 2.0
y = 0.0

[[net.segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 2.0

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[net.via]]
start = "n2"
end = "p1"
cuts = ["V1"]

[[net]]
name = "dat2"
class = "data"
seed = "hand"
box_um = 4.0
layers = ["M2"]

[[net.pin]]
instance = "d2"
cell = "XOR2xp5_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 0.0
y = 0.0

[[net.pin]]
instance = "dat"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 2.0
y = 0.0

[[net.node]]
name = "n1"
layer = "M2"
x = 0.0
y = 0.0

[[net.node]]
name = "n2"
layer = "M2"
x = 2.0
y = 0.0

[[net.segment]]
layer = "M2"
start = "n1"
end = "n2"
length = 2.0

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1"]

[[net.via]]
start = "n2"
end = "p1"
cuts = ["V1"]
