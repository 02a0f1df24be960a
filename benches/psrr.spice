* ventrack supply rejection at 20 mA
.include benches/trim_hold.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack_held
co vout cesr 1u
resr cesr 0 10m
iload vout 0 dc 20m

.control
set num_threads=1
save v(vout)
op

ac dec 20 10 10meg
meas ac vout_1k_db find vdb(vout) at=1k
meas ac vout_100k_db find vdb(vout) at=100k
let psrr_1k_db = -vout_1k_db
let psrr_100k_db = -vout_100k_db

echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end
