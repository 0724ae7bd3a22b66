* follower, in the form that Magic's extraction gives
.subckt follower in out bn vdd vss
X0 out__label3xt0 bn__label2xt2 vss__label4xt5 vss__label4xt4 sky130_fd_pr__nfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=2
X1 out__label3xt3 in__label1xt2 vdd__label0xt1 out__label3xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5.4 as=1 ps=5.4 w=4 l=1
X2 vdd__label0xt0 in__label1xt3 out__label3xt5 out__label3xt4 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5.4 as=2 ps=10.8 w=4 l=1
X3 bn__label2xt1 bn__label2xt0 vss__label4xt3 vss__label4xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=2
Rw0 out out__label3xt0 45.3369
Cw0 in__label1xn3 out__label3xn134 1e-15
Cw1 out__label3xn134 vss 2e-15
Cw2 out__label3xn82 vdd__label0xn450 3f
Cw3 bn__label2xt0 vss 4e-15
Cw4 in__label1xt1 vdd__label0xn378 5e-15
.ends follower
