isolated p-well to deep n-well junction capacitance at a reverse bias

* JUNCTION
Vbias nwell 0 dc {bias} ac 1
Xjunction 0 nwell sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perimeter}

.control
ac lin 1 1k 1k
let junction_c = -imag(i(vbias)) / (2 * pi * 1e3)
echo "junction_c = $&junction_c"
.endc
.end
