* ventrack dropout at 20 mA
.include benches/trim_hold.spice

vsup vsup 0 dc {vdd}
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack_held
co vout cesr 1u
resr cesr 0 10m
iload vout 0 dc 0

.control
set num_threads=1
save v(vout) v(vin)
op
let vout_noload = v(vout)
let target = 0.99*vout_noload
let vin_start = @vsup[dc]
echo "vout_noload_v = $&vout_noload"
set target = $&target

* VIN is swept down at 20 mA until VOUT is 1% below its no-load value
alter iload dc = 20m
dc vsup $&vin_start 1.6 -2m
meas dc vin_drop find v(vin) when v(vout)=$target fall=1
let dropout_mv = (vin_drop - $target)*1e3

echo "dropout_mv = $&dropout_mv"
echo "vin_drop_v = $&vin_drop"
.endc
.end
