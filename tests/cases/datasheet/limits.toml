[[spec]]
name = "rout"
figure = "ac.rout_kohm"
max = 40
unit = "kOhm"
about = "output resistance at 1 kHz"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 2
unit = "MHz"
about = "bandwidth into 1 pF"
