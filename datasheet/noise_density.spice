* ventrack output noise density at 20 mA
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
op

noise v(vout) vsup dec 20 10 100k
setplot noise2
let vn_100k_uvrms = onoise_total*1e6
echo "vn_100k_uvrms = $&vn_100k_uvrms"

noise v(vout) vsup dec 20 10 1meg
setplot noise4
let vn_1meg_uvrms = onoise_total*1e6
echo "vn_1meg_uvrms = $&vn_1meg_uvrms"

* the grid holds 100 Hz, 1 kHz, 10 kHz and 100 kHz exactly, at 20 points a decade from 10 Hz
setplot noise3
wrdata noise_density.dat onoise_spectrum
let density = onoise_spectrum*1e9
let vn_100_nv = density[20]
let vn_1k_nv = density[40]
let vn_10k_nv = density[60]
let vn_100k_nv = density[80]
echo "vn_100_nv = $&vn_100_nv"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
