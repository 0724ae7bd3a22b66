# Hand-written starting design of the Miller op-amp (0.5 uA tail, 2 uA second stage), kept as a test input beside the sizer's design.
cell = "miller"
ports = ["inp", "inn", "out", "bp", "vdd", "vss"]
nets = ["tail", "mirror", "first", "zero"]

[bench]
inp = 1.2                          # V on inp, so that the follower's gate sits near 2.0 V
iref = 1e-06                       # A out of bp
load = "designs/follower.toml"     # the follower as the load, with its own reference on bn
cload = 1e-12                      # F on the follower's out

# INPUT PAIR, EACH IN ITS OWN N-WELL ON THE TAIL
[device.m1]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 2
fingers = 4
drain = "mirror"
gate = "inn"
source = "tail"
body = "tail"

[device.m2]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 2
fingers = 4
drain = "first"
gate = "inp"
source = "tail"
body = "tail"

# NMOS MIRROR LOAD
# The plan's 2/4 um is drawn as 4/8 um, the same W/L at the tables' one width, because the kit bins W at 3 um and a
# 2 um device has 43% more gds than a 4 um one scaled to half (ngspice at tt, L = 4 um, 80 nA).
[device.m3]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "mirror"
gate = "mirror"
source = "vss"
body = "vss"
well = "substrate"

[device.m4]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 8
fingers = 1
drain = "first"
gate = "mirror"
source = "vss"
body = "vss"
well = "substrate"

# TAIL, ONE UNIT OF THE REFERENCE
[device.m5]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 1
drain = "tail"
gate = "bp"
source = "vdd"
body = "vdd"

# SECOND STAGE AND ITS LOAD OF FOUR UNITS
[device.m6]
model = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 4
drain = "out"
gate = "first"
source = "vss"
body = "vss"
well = "substrate"

[device.m7]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 4
drain = "out"
gate = "bp"
source = "vdd"
body = "vdd"

# BIAS DIODE OF TWO UNITS, 1 UA OUT OF BP
[device.m8]
model = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w = 4
l = 4
fingers = 2
drain = "bp"
gate = "bp"
source = "vdd"
body = "vdd"

# COMPENSATION: NULLING RESISTOR AND MILLER CAPACITOR
[device.rz]
model = "sky130_fd_pr__res_xhigh_po_0p69"
l = 14
r0 = "first"
r1 = "zero"
sub = "vss"

[device.cc]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 22.2
l = 22.2
c0 = "zero"
c1 = "out"
