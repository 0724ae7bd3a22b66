* Folded-cascode op-amp and follower as a unity-gain buffer: start-up on a supply ramp from 0 V
* Each bias node and the op-amp's supply current at the end of the run are printed against the operating point at
* full supply, with the time at which fout last enters 10 mV of inp.

.param ramp_us = 20

* SUPPLIES AND REFERENCES
* The references give their current only while they have headroom, as the mirrors that feed them would. Ideal
* sources would drive bp below ground and bn above vdd while the supply is low.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
Vopamp vdd vdda 0
Vinp inp 0 @inp@
Bbp bp 0 i = @iref@ * tanh(max(v(bp), 0) / 0.05)
Bbn vdd bn i = @load_iref@ * tanh(max(v(vdd) - v(bn), 0) / 0.05)

* CLOSED LOOP
Xdut inp fout out bp vdda 0 folded_cascode
Xload out fout bn vdd 0 follower
Cload fout 0 @cload@

.control
op
write loop_op.raw

* Ramp, then at least 100 us at full supply
tran 20n 120u
let last = length(time) - 1

* FINAL VALUES AGAINST THE OPERATING POINT
let bp_mv = (v(bp)[last] - op1.v(bp)) * 1e3
let bn_mv = (v(xdut.bn)[last] - op1.v(xdut.bn)) * 1e3
let vcn_mv = (v(xdut.vcn)[last] - op1.v(xdut.vcn)) * 1e3
let vcp_mv = (v(xdut.vcp)[last] - op1.v(xdut.vcp)) * 1e3
let tail_mv = (v(xdut.tail)[last] - op1.v(xdut.tail)) * 1e3
let d1_mv = (v(xdut.d1)[last] - op1.v(xdut.d1)) * 1e3
let out_mv = (v(out)[last] - op1.v(out)) * 1e3
let fout_mv = (v(fout)[last] - op1.v(fout)) * 1e3
* Trapezoidal integration leaves the supply current alternating by tens of nA from step to step after the fast
* ramp, so it is averaged over the last 10 us.
meas tran idd_end avg i(Vopamp) from=110u to=120u
let idd_ua = idd_end * 1e6
let idd_na = (idd_end - op1.i(Vopamp)) * 1e9
let nodes = vector(8)
let nodes[0] = abs(bp_mv)
let nodes[1] = abs(bn_mv)
let nodes[2] = abs(vcn_mv)
let nodes[3] = abs(vcp_mv)
let nodes[4] = abs(tail_mv)
let nodes[5] = abs(d1_mv)
let nodes[6] = abs(out_mv)
let nodes[7] = abs(fout_mv)
let worst_mv = maximum(nodes)
echo "bp_mv = $&bp_mv"
echo "bn_mv = $&bn_mv"
echo "vcn_mv = $&vcn_mv"
echo "vcp_mv = $&vcp_mv"
echo "tail_mv = $&tail_mv"
echo "d1_mv = $&d1_mv"
echo "out_mv = $&out_mv"
echo "fout_mv = $&fout_mv"
echo "idd_ua = $&idd_ua"
echo "idd_na = $&idd_na"
echo "worst_mv = $&worst_mv"

* SETTLING
* A run whose fout never holds within 10 mV prints the run's end, 120 us. The supply only rises, so its greatest
* value while fout is away is the supply at the settling time.
let away = abs(v(fout) - v(inp)) ge 0.01
let settle_us = maximum(away * time) * 1e6
let settle_vdd = maximum(away * v(vdd))
echo "settle_us = $&settle_us"
echo "settle_vdd = $&settle_vdd"
.endc
.end
