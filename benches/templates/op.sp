follower operating point: supply current, reference included
Vdd vdd 0 {vdd}
Vin in 0 @vin@
Ibn vdd bn @iref@
Xdut in out bn vdd 0 follower
Cload out 0 @cload@

.control
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
