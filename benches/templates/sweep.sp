follower large-signal: least incremental gain over Vout @vout_low@ to @vout_high@ V
Vdd vdd 0 {vdd}
Vin in 0 @vin@
Ibn vdd bn @iref@
Xdut in out bn vdd 0 follower
Cload out 0 @cload@

.control
dc Vin 0.5 3.0 0.005
let slope = deriv(v(out))
meas dc vin_low when v(out)=@vout_low@ rise=1
meas dc vin_high when v(out)=@vout_high@ rise=1
meas dc incr_gain_min min slope from=vin_low to=vin_high
echo "incr_gain_min = $&incr_gain_min"
.endc
.end
