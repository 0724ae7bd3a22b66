# A 2:3 mirror (more reference units than sink units), which the design loader must refuse.
cell = "follower"
ports = ["in", "out", "bn", "vdd", "vss"]
pattern = "DRBRBRD"      # mirror row, one letter a unit
fit_vsb = [0.0, 1.8]   # V, body-effect fit range that the cell uses

[device.m1]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 5.0         # um
l = 1.0                # um
fingers = 4
drain = "vdd"
gate = "in"
source = "out"
body = "out"
well = "isolated"      # p-well in deep n-well, tied to source

[device.mr]
model = "sky130_fd_pr__nfet_g5v0d10v5"
letter = "R"
unit_w = 4.0
unit_l = 4.0
units = 3
drain = "bn"
gate = "bn"
source = "vss"
body = "vss"

[device.mb]
model = "sky130_fd_pr__nfet_g5v0d10v5"
letter = "B"
unit_w = 4.0
unit_l = 4.0
units = 2
drain = "out"
gate = "bn"
source = "vss"
body = "vss"

[device.dummy]
model = "sky130_fd_pr__nfet_g5v0d10v5"
letter = "D"
unit_w = 4.0
unit_l = 4.0
units = 2
drain = "vss"
gate = "vss"
source = "vss"
body = "vss"
