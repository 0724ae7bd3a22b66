* Miller op-amp driving the follower into 1 pF, loop broken at inn by an inductor and a capacitor (the break used before double injection)
* The loop bench as it was generated before double injection, kept to measure the break's loading error.
* The inductor closes the loop at DC and the capacitor drives inn for AC, so the loop gain is -v(fout)/v(inn).
* The capacitor is 1 mF, because 1 F left the AC solution noisy at ff -40 C with false 0 dB crossings near 4 kHz.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vopamp vdd vdda 0
Vinp inp 0 1.2
Ibp bp 0 1u
Ibn vdd bn 1u

* OP-AMP AND ITS LOAD
Xdut inp inn out bp vdda 0 miller
Xload out fout bn vdd 0 follower
Cload fout 0 1p

* LOOP BREAK
Lbreak fout inn 1T
Cbreak inn test 1m
Vtest test 0 dc 0 ac 1

.control
op
write loop_op.raw
let idd_ua = i(Vopamp) * 1e6
echo "idd_ua = $&idd_ua"

ac dec 20 0.01 100meg
let loop = -v(fout) / v(inn)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata loop_gain.txt loop_db
meas ac gain_db find loop_db at=0.01
meas ac ugb when loop_db=0 fall=1
meas ac phase find loop_phase at=ugb
let ugb_khz = ugb / 1e3
let pm_deg = 180 + phase
echo "gain_db = $&gain_db"
echo "ugb_khz = $&ugb_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
