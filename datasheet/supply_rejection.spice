* ventrack supply rejection against frequency at 20 mA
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
set wr_singlescale
set wr_vecnames
save v(vout)
op

ac dec 20 10 10meg
let psrr_db = -vdb(vout)
wrdata supply_rejection.dat psrr_db

meas ac psrr_100_db find psrr_db at=100
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_10k_db find psrr_db at=10k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1meg_db find psrr_db at=1meg

* the least rejection and where it falls
let psrr_min_db = vecmin(psrr_db)
let at_min = psrr_db le psrr_min_db
let psrr_min_hz = vecmax(real(frequency)*at_min)
echo "psrr_min_db = $&psrr_min_db"
echo "psrr_min_hz = $&psrr_min_hz"
.endc
.end
