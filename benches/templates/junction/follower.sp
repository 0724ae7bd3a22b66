follower bandwidth into @cload@ with the isolated p-well junction on out

* BENCH
Vdd vdd 0 {vdd}
Vin in 0 dc @vin@ ac 1
Ibn vdd bn @iref@
Xdut in out bn vdd 0 follower
Cload out 0 @cload@

* JUNCTION
* The p-well to deep n-well diode stands in as a capacitor at its bias-point value, because the kit's diode
* subcircuit on out kept the operating point from converging. It lives in this deck only, never in the cell.
Cjunction out vdd {junction}

.control
op
let vout = v(out)
echo "vout = $&vout"

ac dec 50 100 1g
meas ac gain find vm(out) at=1k
let corner_db = db(gain) - 3.0103
meas ac bw_hz when vdb(out)=corner_db fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
