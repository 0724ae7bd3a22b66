follower level shift under mismatch, Vin = 2.0 V
Vdd vdd 0 {vdd}
Vin in 0 2.0
Ibn vdd bn 1u
Xdut in out bn vdd 0 follower
Cload out 0 1p

.control
op
let shift_mv = (v(in) - v(out)) * 1e3
echo "shift_mv = $&shift_mv"
.endc
.end
