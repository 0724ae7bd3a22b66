* Miller op-amp and follower as a unity-gain buffer: 10 mV step on inp
* A second measure of the loop, beside the loop-break bench: overshoot against phase margin, rise against unity-gain frequency.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vinp inp 0 pwl(0 @inp@ 10u @inp@ 10.001u @inp_stepped@)
Ibp bp 0 @iref@
Ibn vdd bn @load_iref@

* CLOSED LOOP
Xdut inp fout out bp vdd 0 miller
Xload out fout bn vdd 0 follower
Cload fout 0 @cload@

.control
tran 2n 40u
meas tran base find v(fout) at=9.9u
meas tran final find v(fout) at=39.9u
let size = final - base
let low = base + 0.1 * size
let high = base + 0.9 * size
meas tran t10 when v(fout)=$&low rise=1 from=10u
meas tran t90 when v(fout)=$&high rise=1 from=10u
meas tran peak max v(fout) from=10u to=40u
let rise_ns = (t90 - t10) * 1e9
let overshoot_pct = (peak - final) / size * 100
let step_mv = size * 1e3
echo "step_mv = $&step_mv"
echo "rise_ns = $&rise_ns"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
