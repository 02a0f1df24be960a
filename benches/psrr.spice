* ventrack supply rejection at 20 mA
.include spice/ventrack.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 ventrack
co vout cesr 1u
resr cesr 0 10m
iload vout 0 dc 20m

.control
set num_threads=1
save v(vout)
op

* stage 1 small-signal parameters
let gm1 = @m.xldo.xcore.xea.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds1 = @m.xldo.xcore.xea.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds4 = @m.xldo.xcore.xea.xm4.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm1_us = gm1*1e6
let gds1_us = gds1*1e6
let gds4_us = gds4*1e6
let a1_intrinsic_db = 20*log10(gm1/(gds1 + gds4))
echo "a1_intrinsic_db = $&a1_intrinsic_db"
echo "gm1_us = $&gm1_us"
echo "gds1_us = $&gds1_us"
echo "gds4_us = $&gds4_us"

ac dec 20 10 10meg
meas ac vout_1k_db find vdb(vout) at=1k
let psrr_1k_db = -vout_1k_db

echo "psrr_1k_db = $&psrr_1k_db"
.endc
.end
