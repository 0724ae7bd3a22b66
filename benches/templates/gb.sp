grounded-bulk follower: small-signal gain at 1 kHz
Vdd vdd 0 {vdd}
Vin in 0 dc @vin@ ac 1
Ibn vdd bn @iref@
Xdut in out bn vdd 0 follower_gb
Cload out 0 @cload@

.control
ac dec 50 100 1meg
meas ac gain find vm(out) at=1k
echo "gain = $&gain"
.endc
.end
