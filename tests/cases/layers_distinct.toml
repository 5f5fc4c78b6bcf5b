# Every factor differs, so a layer or key taken in the wrong place shows.
kit = "asap7"

[layer.M2]
c_low = 0.91
c_high = 1.11
r_low = 0.81
r_high = 1.21

[layer.M3]
c_low = 0.92
c_high = 1.12
r_low = 0.82
r_high = 1.22

[layer.M4]
c_low = 0.93
c_high = 1.13
r_low = 0.83
r_high = 1.23

[layer.M5]
c_low = 0.94
c_high = 1.14
r_low = 0.84
r_high = 1.24

[layer.M6]
c_low = 0.95
c_high = 1.15
r_low = 0.85
r_high = 1.25

[layer.M7]
c_low = 0.96
c_high = 1.16
r_low = 0.86
r_high = 1.26
