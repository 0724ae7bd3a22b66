follower small-signal: gain, bandwidth, output resistance and supply rejection

* GAIN AND BANDWIDTH
Vdd1 vdd1 0 {vdd}
Vin1 in1 0 dc @vin@ ac 1
Ibn1 vdd1 bn1 @iref@
Xgain in1 out1 bn1 vdd1 0 follower
Cload1 out1 0 @cload@

* OUTPUT RESISTANCE
Vdd2 vdd2 0 {vdd}
Vin2 in2 0 dc @vin@ ac 0
Ibn2 vdd2 bn2 @iref@
Xrout in2 out2 bn2 vdd2 0 follower
Cload2 out2 0 @cload@
Itest 0 out2 dc 0 ac 1

* SUPPLY REJECTION
Vdd3 vdd3 0 dc {vdd} ac 1
Vin3 in3 0 dc @vin@ ac 0
Ibn3 vdd3 bn3 @iref@
Xpsrr in3 out3 bn3 vdd3 0 follower
Cload3 out3 0 @cload@

.control
ac dec 50 100 1g
meas ac gain find vm(out1) at=1k
meas ac rout find vm(out2) at=1k
meas ac supply_gain find vm(out3) at=1k
let corner_db = db(gain) - 3.0103
meas ac bw_hz when vdb(out1)=corner_db fall=1
let rout_kohm = rout / 1e3
let bw_mhz = bw_hz / 1e6
let psrr_db = -db(supply_gain)
echo "gain = $&gain"
echo "rout_kohm = $&rout_kohm"
echo "bw_mhz = $&bw_mhz"
echo "psrr_db = $&psrr_db"
.endc
.end
