.subckt binprobe d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends binprobe
