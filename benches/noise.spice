* ventrack output noise at 20 mA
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
op
noise v(vout) vsup dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
