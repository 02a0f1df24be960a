* ventrack load step 0.1 mA to 20 mA and back, 1 us edges
.include benches/trim_hold.spice

vsup vsup 0 {vdd}
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
* the core's ground return runs through vcore, so its current shows the stage 2 pull-down
xcore vin vref fb gate vsscore core
xpass vin gate vout pass
xdiv vout fb 0 divider_held
vcore vsscore 0 0
co vout cesr 1u
resr cesr 0 10m
iload vout 0 pwl(0 0.1m 10u 0.1m 11u 20m 60u 20m 61u 0.1m)

.control
set num_threads=1
save v(vout) v(gate) i(vcore)
tran 20n 160u

* rising step
meas tran vout_pre find v(vout) at=9.9u
meas tran vout_min min v(vout) from=10u to=60u
meas tran vout_final find v(vout) at=59.9u
let undershoot_mv = (vout_pre - vout_min)*1e3
let outside = abs(v(vout) - vout_final) gt 0.01
let t_out = time * outside
meas tran t_last max t_out from=10u to=60u
let settle_us = (t_last - 10u)*1e6
if settle_us < 0
  let settle_us = 0
end
let gate_dv = deriv(v(gate))
meas tran gate_slope_min min gate_dv from=10u to=30u

* core current at rest and its rise while GATE falls
meas tran icore_rest find i(vcore) at=9.9u
meas tran icore_peak max i(vcore) from=10u to=30u
let core_rest_ua = icore_rest*1e6
let pulldown_ua = (icore_peak - icore_rest)*1e6

* falling step, for the datasheet
meas tran vout_max max v(vout) from=60u to=160u
let overshoot_mv = (vout_max - vout_final)*1e3

echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "core_rest_ua = $&core_rest_ua"
echo "pulldown_ua = $&pulldown_ua"
let gate_slope_v_per_us = gate_slope_min*1e-6
echo "gate_slope_v_per_us = $&gate_slope_v_per_us"
.endc
.end
