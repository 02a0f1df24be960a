* ventrack recovery from dropout at 20 mA: VIN held at 1.9 V, then back to the corner's VIN in 1 us
.include benches/trim_hold.spice

vsup vsup 0 pwl(0 {vdd} 20u {vdd} 21u 1.9 300u 1.9 301u {vdd} 1m {vdd})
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
save v(vout) v(vin) v(xldo.gate)
tran 20n 1m 0 200n
wrdata dropout_recovery.dat v(vout) v(vin) v(xldo.gate)

meas tran vout_before_v find v(vout) at=19u
meas tran vout_dropout_v find v(vout) at=300u
meas tran gate_dropout_v find v(xldo.gate) at=300u
meas tran vout_end_v find v(vout) at=1m
meas tran vout_peak_v max v(vout) from=300u to=1m
let overshoot_mv = (vout_peak_v - vout_before_v)*1e3
let outside = abs(v(vout) - vout_before_v) gt 0.01
let t_out = time*outside
meas tran t_last max t_out from=300u to=1m
let recovery_us = (t_last - 300u)*1e6
if recovery_us < 0
  let recovery_us = 0
end
echo "overshoot_mv = $&overshoot_mv"
echo "recovery_us = $&recovery_us"
.endc
.end
