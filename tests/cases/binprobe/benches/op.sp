* One device on a bin edge
Vd d 0 1.0
Vg g 0 1.5
Xdut d g 0 0 binprobe
.control
op
let gds_us = @m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5[gds] * 1e6
echo "gds_us = $&gds_us"
showmod m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5 : lmin lmax
.endc
.end
