follower large-signal: least incremental gain over Vout 0.4 to 1.8 V
Vdd vdd 0 {vdd}
Vin in 0 2.0
Ibn vdd bn 1u
Xdut in out bn vdd 0 follower
Cload out 0 1p

.control
dc Vin 0.5 3.0 0.005
let slope = deriv(v(out))
meas dc vin_low when v(out)=0.4 rise=1
meas dc vin_high when v(out)=1.8 rise=1
meas dc incr_gain_min min slope from=vin_low to=vin_high
echo "incr_gain_min = $&incr_gain_min"
.endc
.end
