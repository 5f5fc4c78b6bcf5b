# Written for tests/test_races.py and tests/test_racedeck.py by itwire.races.generate_race: race0 of spec/ci.toml [race] (seed 3), bounded by lib/itwire_asap7_R_ss.lib
name = "race0"
seed = "3:race0"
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
cell = "INVx2_ASAP7_75t_R"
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
ties = {A2 = 1, B1 = 0, B2 = 1}

[[net]]
name = "clk0"
class = "clock"
seed = "3:race0:clk0"
box_um = 100.0
layers = ["M4", "M5"]

[[net.pin]]
instance = "c0"
cell = "BUFx2_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 29.118
y = 89.21

[[net.pin]]
instance = "c1"
cell = "INVx2_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 59.544
y = 3.216

[[net.node]]
name = "n1"
layer = "M5"
x = 29.118
y = 89.21

[[net.node]]
name = "n2"
layer = "M5"
x = 29.118
y = 3.216

[[net.node]]
name = "n3"
layer = "M4"
x = 29.118
y = 3.216

[[net.node]]
name = "n4"
layer = "M4"
x = 59.544
y = 3.216

[[net.segment]]
layer = "M5"
start = "n1"
end = "n2"
length = 85.994

[[net.segment]]
layer = "M4"
start = "n3"
end = "n4"
length = 30.426

[[net.via]]
start = "n3"
end = "n2"
cuts = ["V4"]

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1", "V2", "V3", "V4"]

[[net.via]]
start = "p1"
end = "n4"
cuts = ["V1", "V2", "V3"]

[[net]]
name = "clk1"
class = "clock"
seed = "3:race0:clk1"
box_um = 50.0
layers = ["M6", "M7"]

[[net.pin]]
instance = "c1"
cell = "INVx2_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 18.121
y = 19.938

[[net.pin]]
instance = "cap"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 20.87
y = 7.883

[[net.node]]
name = "n1"
layer = "M6"
x = 18.121
y = 19.938

[[net.node]]
name = "n2"
layer = "M6"
x = 20.87
y = 19.938

[[net.node]]
name = "n3"
layer = "M7"
x = 20.87
y = 19.938

[[net.node]]
name = "n4"
layer = "M7"
x = 20.87
y = 7.883

[[net.segment]]
layer = "M6"
start = "n1"
end = "n2"
length = 2.749

[[net.segment]]
layer = "M7"
start = "n3"
end = "n4"
length = 12.055

[[net.via]]
start = "n2"
end = "n3"
cuts = ["V6"]

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1", "V2", "V3", "V4", "V5"]

[[net.via]]
start = "p1"
end = "n4"
cuts = ["V1", "V2", "V3", "V4", "V5", "V6"]

[[net]]
name = "dat0"
class = "data"
seed = "3:race0:dat0"
box_um = 50.0
layers = ["M4", "M5"]

[[net.pin]]
instance = "d0"
cell = "BUFx2_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 41.768
y = 35.119

[[net.pin]]
instance = "d1"
cell = "AO22x1_ASAP7_75t_R"
pin = "A1"
direction = "input"
node = "p1"
x = 28.627
y = 48.269

[[net.node]]
name = "n1"
layer = "M4"
x = 41.768
y = 35.119

[[net.node]]
name = "n2"
layer = "M4"
x = 28.627
y = 35.119

[[net.node]]
name = "n3"
layer = "M5"
x = 28.627
y = 35.119

[[net.node]]
name = "n4"
layer = "M5"
x = 28.627
y = 48.269

[[net.segment]]
layer = "M4"
start = "n1"
end = "n2"
length = 13.141

[[net.segment]]
layer = "M5"
start = "n3"
end = "n4"
length = 13.15

[[net.via]]
start = "n2"
end = "n3"
cuts = ["V4"]

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1", "V2", "V3"]

[[net.via]]
start = "p1"
end = "n4"
cuts = ["V1", "V2", "V3", "V4"]

[[net]]
name = "dat1"
class = "data"
seed = "3:race0:dat1"
box_um = 20.0
layers = ["M4", "M5"]

[[net.pin]]
instance = "d1"
cell = "AO22x1_ASAP7_75t_R"
pin = "Y"
direction = "output"
node = "p0"
x = 1.334
y = 8.385

[[net.pin]]
instance = "dat"
cell = "INVx1_ASAP7_75t_R"
pin = "A"
direction = "input"
node = "p1"
x = 16.613
y = 16.509

[[net.node]]
name = "n1"
layer = "M4"
x = 1.334
y = 8.385

[[net.node]]
name = "n2"
layer = "M4"
x = 16.613
y = 8.385

[[net.node]]
name = "n3"
layer = "M5"
x = 16.613
y = 8.385

[[net.node]]
name = "n4"
layer = "M5"
x = 16.613
y = 16.509

[[net.segment]]
layer = "M4"
start = "n1"
end = "n2"
length = 15.279

[[net.segment]]
layer = "M5"
start = "n3"
end = "n4"
length = 8.124

[[net.via]]
start = "n2"
end = "n3"
cuts = ["V4"]

[[net.via]]
start = "p0"
end = "n1"
cuts = ["V1", "V2", "V3"]

[[net.via]]
start = "p1"
end = "n4"
cuts = ["V1", "V2", "V3", "V4"]
