* Folded-cascode op-amp driving the follower into 1 pF, loop gain by double injection at inn
* A series voltage and a shunt current at one point, two AC runs, T = (Tv Ti - 1) / (Tv + Ti + 2): neither the
* follower's output impedance nor M2's gate loads the break. Both sources carry no DC, so the loop is closed at DC.

.param inp = @inp@

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vopamp vdd vdda 0
Vinp inp 0 {inp}
Ibp bp 0 @iref@
Ibn vdd bn @load_iref@

* OP-AMP AND ITS LOAD
Xdut inp inn out bp vdda 0 folded_cascode
Xload out fout bn vdd 0 follower
Cload fout 0 @cload@

* INJECTION
Vinj inn fout dc 0 ac 1
Iinj 0 fout dc 0 ac 0

.control
op
write loop_op.raw
let idd_ua = i(Vopamp) * 1e6
echo "idd_ua = $&idd_ua"

* Voltage injection, then current injection
ac dec 20 0.01 100meg
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 0.01 100meg
let tv = -ac1.v(fout) / ac1.v(inn)
let return = -ac2.i(vinj)
let ti = (1 - return) / return
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata loop_gain.txt loop_db
* The whole sweep for the loop plot: frequency, gain and phase under a header line
set wr_singlescale
set wr_vecnames
wrdata loop_sweep.txt loop_db loop_phase
meas ac gain_db find loop_db at=0.01
meas ac dc_phase_deg find loop_phase at=0.01
meas ac ugb when loop_db=0 fall=1
meas ac phase find loop_phase at=ugb
let ugb_khz = ugb / 1e3
let pm_deg = 180 + phase
echo "gain_db = $&gain_db"
echo "dc_phase_deg = $&dc_phase_deg"
echo "ugb_khz = $&ugb_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
