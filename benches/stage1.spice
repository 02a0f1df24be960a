* ventrack core: stage 1 gain from FB to OUT1, loop closed at 20 mA
.include build/pass.spice
.include build/divider.spice
.include benches/trim_hold.spice

* supply and reference
vsupply vsupply 0 dc {vdd}
rsupply vsupply vin 50m
vreference vreference 0 dc 1.2
rreference vreference vref 10k

* regulator around the core, with the probe in series at FB
xcore vin vref fbc gate 0 core
xpass vin gate vout pass
xdiv vout fbd 0 divider_held
vprobe fbc fbd dc 0 ac 1

* output capacitor and load
cout vout esr 1u
resr esr 0 10m
iload vout 0 dc 20m

.control
set num_threads=1
save v(fbc) v(xcore.xea.out1) v(vout)
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"

ac dec 20 10 100meg
let a1 = abs(v(xcore.xea.out1)/v(fbc))
let a1_db_all = 20*log10(a1)
meas ac a1_db find a1_db_all at=10
meas ac a1_100k_db find a1_db_all at=100k
let a1_3db = a1_db - 3
meas ac out1_pole when a1_db_all=a1_3db fall=1
let out1_pole_khz = out1_pole/1e3
echo "out1_pole_khz = $&out1_pole_khz"
.endc
.end
