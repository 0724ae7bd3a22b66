cell = "mirror_case"
ports = ["in", "out", "bn", "vdd", "vss"]
fit_vsb = [0.0, 1.8]

[device.m1]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 2.5
l = 0.5
fingers = 3
drain = "vdd"
gate = "in"
source = "out"
body = "out"
well = "isolated"

[device.mr]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 3.0
l = 2.0
fingers = 2
drain = "bn"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.mb]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 3.0
l = 2.0
fingers = 4
drain = "out"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[array.mirror]
pattern = "BBRRBB"
R = "mr"
B = "mb"
