kind = "analog"
kit = "sky130"

[library]
cells = ["binprobe"]
layout = ""
schematic = "cells/{cell}.spice"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[bench]]
name = "op"
deck = "benches/op.sp"

[[spec]]
name = "gds"
figure = "op.gds_us"
min = 0
unit = "uS"
