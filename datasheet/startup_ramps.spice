* ventrack start-up from VIN ramps of 10 us to 10 ms into 900 Ohm
.include benches/trim_hold.spice

.param ramp=1m
vsup vsup 0 pwl(0 0 {ramp} {vdd})
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack_held
co vout cesr 1u
resr cesr 0 10m
rload vout 0 900

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 2 ms at full VIN after each ramp, with the time step at most a hundredth of the ramp and 1 us
foreach ramp 10us 100us 1ms 10ms
  alterparam ramp = $ramp
  reset
  save v(vout) v(vin)
  let ramp_s = $ramp
  let stop_s = ramp_s + 2m
  let step_s = ramp_s/100
  if step_s > 1u
    let step_s = 1u
  end
  tran $&step_s $&stop_s 0 $&step_s uic
  wrdata startup_ramps_{$ramp}.dat v(vout) v(vin)
  let peak = vecmax(v(vout))
  let final = v(vout)[length(v(vout)) - 1]
  echo "vout_peak_{$ramp}_v = $&peak"
  echo "vout_end_{$ramp}_v = $&final"
  destroy
end
.endc
.end
