* Folded-cascode op-amp and follower as a unity-gain buffer: offset from inp to the follower's out under mismatch
* The loop is closed directly, so the follower's own shift and gain error sit inside it.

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
let offset_mv = (v(inp) - v(fout)) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
