cell = "arrays_case"
ports = ["in", "out", "bn", "vdd", "vss"]
nets = ["a", "b"]

[device.ma]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 2
l = 1
fingers = 2
drain = "a"
gate = "in"
source = "vss"
body = "vss"
well = "substrate"

[device.mb]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 2
l = 1
fingers = 2
drain = "b"
gate = "in"
source = "vss"
body = "vss"
well = "substrate"

[device.ms]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 3
l = 2
fingers = 2
series = 2
drain = "out"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.mt]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 1.5
l = 4
fingers = 1
series = 2
drain = "bn"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.mp]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 2
l = 0.5
fingers = 2
drain = "a"
gate = "b"
source = "vdd"
body = "vdd"
well = "nwell"

[device.mi]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 2
l = 1
fingers = 1
drain = "vdd"
gate = "in"
source = "out"
body = "out"
well = "isolated"

[device.c]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 5
l = 5
c0 = "out"
c1 = "vss"

[array.n]
pattern = "ABBA/TSSSS"
A = "ma"
B = "mb"
S = "ms"
T = "mt"

[array.p]
pattern = "PP"
P = "mp"
