cell = "follower
ports = ["in", "out"
[device.m1
