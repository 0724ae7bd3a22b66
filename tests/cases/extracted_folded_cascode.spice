* folded_cascode, in the form that Magic's extraction gives, cut to the drivers of the probed nodes
.subckt folded_cascode inp inn out bp vdd vss
X0 f1__a_10_60t0 inp__label1xt0 tail__w_8_44t0 tail__w_8_44t1 sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=2
X1 tail__w_8_44t2 inp__label1xt1 f1__a_10_60t1 tail__w_8_44t1 sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=2
X2 f2 inn__label2xt0 tail tail__w_8_44t3 sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=2
X3 f1 vcn__a_12_50t0 d1__a_11_54t0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=4
X4 f2__a_10_50t0 vcn out__label0xt0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=4
X5 vdd d1 p2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=8
X6 out__label0xt1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X7 bn vcp bn__a_19_18t0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.6 pd=8.8 as=1.6 ps=8.8 w=4 l=8
Rw0 f1 f1__a_10_60t0 12.5
Rw1 f1 f1__a_10_60t1 20.1
Rw2 out out__label0xt0 3.3
Rw3 f2 f2__a_10_50t0 8.9
Cw0 out__label0xt0 vss 1e-14
Cw1 out__label0xn4 vss__label4xt2 5f
Cw2 out__label0xt1 f1__a_10_60n2 2e-15
Cw3 out out__label0xt0 1e-15
Cw4 f1__a_10_60t1 bn__a_19_18t0 3e-15
Cw5 f2 inn 4e-15
Cw6 d1__a_11_54t0 vdd 6e-15
Cw7 tail__w_8_44t0 vss 7e-15
.ends folded_cascode
