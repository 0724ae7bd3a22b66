follower level shift under mismatch, Vin = @vin@ V
Vdd vdd 0 {vdd}
Vin in 0 @vin@
Ibn vdd bn @iref@
Xdut in out bn vdd 0 follower
Cload out 0 @cload@

.control
op
let shift_mv = (v(in) - v(out)) * 1e3
echo "shift_mv = $&shift_mv"
.endc
.end
