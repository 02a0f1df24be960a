* ventrack load step 0.1 mA to 20 mA and back, 1 us edges
.include spice/ventrack.spice

vsup vsup 0 {vdd}
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack
co vout cesr 1u
resr cesr 0 10m
iload vout 0 pwl(0 0.1m 10u 0.1m 11u 20m 60u 20m 61u 0.1m)

.control
set num_threads=1
save v(vout) v(xldo.gate) i(vsup) @m.xldo.xcore.xea.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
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
let gate_dv = deriv(v(xldo.gate))
meas tran gate_slope_min min gate_dv from=10u to=30u

* stage 2 bias, from its PMOS load
meas tran istage2 find @m.xldo.xcore.xea.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] at=9.9u
let stage2_ua = abs(istage2)*1e6

* falling step, for the datasheet
meas tran vout_max max v(vout) from=60u to=160u
let overshoot_mv = (vout_max - vout_final)*1e3

echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "stage2_ua = $&stage2_ua"
let gate_slope_v_per_us = gate_slope_min*1e-6
echo "gate_slope_v_per_us = $&gate_slope_v_per_us"
.endc
.end
