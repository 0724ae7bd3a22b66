* Folded-cascode op-amp and follower as a unity-gain buffer: inp swept from 0.2 to 2.6 V
* The buffer follows where fout lies within 10 mV of inp; the bounds are the first and last points that do.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vinp inp 0 @inp@
Ibp bp 0 @iref@
Ibn vdd bn @load_iref@

* CLOSED LOOP
Xdut inp fout out bp vdd 0 folded_cascode
Xload out fout bn vdd 0 follower
Cload fout 0 @cload@

.control
op
write loop_op.raw
dc Vinp 0.2 2.6 0.005
let error_mv = (v(fout) - v(inp)) * 1e3
let follows = abs(error_mv) lt 10
let inside = v(inp) * follows + 9 * (1 - follows)
let outside_low = v(inp) * follows - 9 * (1 - follows)
let range_low = minimum(inside)
let range_high = maximum(outside_low)
let out_high = maximum(v(out) * follows)
let worst_inside_mv = maximum(abs(error_mv) * follows)
let gaps = (range_high - range_low) / 0.005 + 1 - mean(follows) * length(follows)
echo "range_low = $&range_low"
echo "range_high = $&range_high"
echo "out_high = $&out_high"
echo "worst_inside_mv = $&worst_inside_mv"
echo "gaps = $&gaps"
.endc
.end
