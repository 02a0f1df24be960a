* ventrack line steps: VIN 2.3 to 3.6 V and back, 1 us edges, at 20 mA and 0.1 mA
.include benches/trim_hold.spice

* from the corner's VIN down to 2.3 V slowly, then the two steps
vsup vsup 0 pwl(0 {vdd} 20u {vdd} 120u 2.3 300u 2.3 301u 3.6 600u 3.6 601u 2.3 900u 2.3)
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
save v(vout) v(vin)

tran 20n 900u 0 200n
wrdata line_transient_20ma.dat v(vout) v(vin)
meas tran vout_low_v find v(vout) at=299u
meas tran vout_high_v find v(vout) at=599u
meas tran vout_up_max max v(vout) from=300u to=600u
meas tran vout_down_min min v(vout) from=600u to=900u
let up_peak_20ma_mv = (vout_up_max - vout_low_v)*1e3
let down_peak_20ma_mv = (vout_down_min - vout_high_v)*1e3
echo "up_peak_20ma_mv = $&up_peak_20ma_mv"
echo "down_peak_20ma_mv = $&down_peak_20ma_mv"

alter iload dc = 0.1m
tran 20n 900u 0 200n
wrdata line_transient_0p1ma.dat v(vout) v(vin)
meas tran vout_low_v find v(vout) at=299u
meas tran vout_high_v find v(vout) at=599u
meas tran vout_up_max max v(vout) from=300u to=600u
meas tran vout_down_min min v(vout) from=600u to=900u
let up_peak_0p1ma_mv = (vout_up_max - vout_low_v)*1e3
let down_peak_0p1ma_mv = (vout_down_min - vout_high_v)*1e3
echo "up_peak_0p1ma_mv = $&up_peak_0p1ma_mv"
echo "down_peak_0p1ma_mv = $&down_peak_0p1ma_mv"
.endc
.end
