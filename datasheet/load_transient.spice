* ventrack load transients: 0.1 to 20 mA and back, then 20 mA released to no load, 1 us edges
.include benches/trim_hold.spice

vsup vsup 0 {vdd}
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack_held
co vout cesr 1u
resr cesr 0 10m
iload vout 0 pwl(0 0.1m 10u 0.1m 11u 20m 60u 20m 61u 0.1m 1.5m 0.1m 1.501m 20m 1.55m 20m 1.551m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 5m 0 200n
wrdata load_transient.dat v(vout)

* 0.1 to 20 mA
meas tran vout_0p1ma_v find v(vout) at=9.9u
meas tran vout_20ma_v find v(vout) at=59.9u
meas tran vout_min min v(vout) from=10u to=60u
let undershoot_mv = (vout_0p1ma_v - vout_min)*1e3
let outside = abs(v(vout) - vout_20ma_v) gt 0.01
let t_out = time*outside
meas tran t_last max t_out from=10u to=60u
let settle_us = (t_last - 10u)*1e6
if settle_us < 0
  let settle_us = 0
end

* Recovery after a load release is taken to 10 mV of the settled 0.1 mA level,
* since the overshoot only decays through what is left of the load.
meas tran vout_max max v(vout) from=60u to=1.5m
let overshoot_mv = (vout_max - vout_0p1ma_v)*1e3
let outside = abs(v(vout) - vout_0p1ma_v) gt 0.01
let t_out = time*outside
meas tran t_last max t_out from=60u to=1.5m
let recovery_us = (t_last - 60u)*1e6
if recovery_us < 0
  let recovery_us = 0
end

* 20 mA to no load
meas tran vout_max_noload max v(vout) from=1.55m to=5m
meas tran vout_noload_v find v(vout) at=5m
let overshoot_noload_mv = (vout_max_noload - vout_0p1ma_v)*1e3
meas tran t_last max t_out from=1.55m to=5m
let recovery_noload_us = (t_last - 1.55m)*1e6
if recovery_noload_us < 0
  let recovery_noload_us = 0
end

echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "recovery_us = $&recovery_us"
echo "overshoot_noload_mv = $&overshoot_noload_mv"
echo "recovery_noload_us = $&recovery_noload_us"
.endc
.end
