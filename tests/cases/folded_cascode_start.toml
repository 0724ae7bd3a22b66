# Starting design of the folded-cascode op-amp, written by hand from the plan's circuit and the review's hand
# sizing; the sinks and their bias diode are drawn as two units in series for the offset row.
cell = "folded_cascode"
ports = ["inp", "inn", "out", "bp", "vdd", "vss"]
nets = ["tail", "f1", "f2", "d1", "p1", "p2", "vcn", "bn", "vcp"]

[bench]
inp = 1.2                          # V on inp, so that the follower's gate sits near 2.0 V
iref = 1e-06                       # A out of bp
load = "designs/follower.toml"     # the follower as the load, with its own reference on bn
cload = 1e-12                      # F on the follower's out

# INPUT PAIR AND TAIL
[device.m0]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "tail"
gate = "bp"
source = "vdd"
body = "vdd"
well = "nwell"

[device.m1]          # folds into the mirror's diode side
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 4
drain = "f1"
gate = "inp"
source = "tail"
body = "tail"
well = "nwell"

[device.m2]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 4
drain = "f2"
gate = "inn"
source = "tail"
body = "tail"
well = "nwell"

# NMOS SINKS AND CASCODES
[device.m3]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
series = 2
drain = "f1"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.m4]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
series = 2
drain = "f2"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.m5]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 1
drain = "d1"
gate = "vcn"
source = "f1"
body = "vss"
well = "substrate"

[device.m6]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 1
drain = "out"
gate = "vcn"
source = "f2"
body = "vss"
well = "substrate"

# WIDE-SWING PMOS MIRROR
[device.m7]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 1
drain = "d1"
gate = "vcp"
source = "p1"
body = "vdd"
well = "nwell"

[device.m8]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 1
drain = "out"
gate = "vcp"
source = "p2"
body = "vdd"
well = "nwell"

[device.m9]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "p1"
gate = "d1"
source = "vdd"
body = "vdd"
well = "nwell"

[device.m10]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "p2"
gate = "d1"
source = "vdd"
body = "vdd"
well = "nwell"

# BIAS
[device.mref]          # takes the reference out of bp
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 2
drain = "bp"
gate = "bp"
source = "vdd"
body = "vdd"
well = "nwell"

[device.mfeed]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "vcn"
gate = "bp"
source = "vdd"
body = "vdd"
well = "nwell"

[device.mcn]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "vcn"
gate = "vcn"
source = "bn"
body = "vss"
well = "substrate"

[device.mbn]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
series = 2
drain = "bn"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.msink]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
series = 2
drain = "vcp"
gate = "bn"
source = "vss"
body = "vss"
well = "substrate"

[device.mcp]          # low W/L, so that M9 and M10 keep about 0.25 V
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
series = 4
drain = "vcp"
gate = "vcp"
source = "vdd"
body = "vdd"
well = "nwell"

# OUTPUT CAPACITOR
[device.cout]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 22.2
l = 22.2
c0 = "out"
c1 = "vss"
