* ventrack VOUT against VIN at 20 mA, VIN swept down from 3.6 V to 0
.include benches/trim_hold.spice

vsup vsup 0 dc {vdd}
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack_held
co vout cesr 1u
resr cesr 0 10m

* A plain 20 mA sink would drive VOUT far below ground once VIN is gone,
* so this one gives way below about 0.1 V.
bload vout 0 i = 20m*tanh(v(vout)/25m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
dc vsup 3.6 0 -10m
wrdata line_regulation.dat v(vout) v(vin)

meas dc vout_2v3_v find v(vout) at=2.3
meas dc vout_3v3_v find v(vout) at=3.3
meas dc vout_3v6_v find v(vout) at=3.6
let line_reg_mv_per_v = (vout_3v6_v - vout_2v3_v)/1.3*1e3
let target = 0.99*vout_3v6_v
meas dc vin_drop_v find v(vin) when v(vout)=target fall=1
echo "line_reg_mv_per_v = $&line_reg_mv_per_v"
.endc
.end
