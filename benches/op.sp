follower operating point: supply current with the 1 uA reference
Vdd vdd 0 {vdd}
Vin in 0 2.0
Ibn vdd bn 1u
Xdut in out bn vdd 0 follower
Cload out 0 1p

.control
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
