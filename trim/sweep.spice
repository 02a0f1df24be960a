* ventrack trim sweep: every code written in turn at 2 mA, at the trim point (27 C, 3.3 V) or a corner
.include setup.spice
.include writes.spice

vsup vsup 0 pwl(0 0 1m {vdd})
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 vccd trim_clk trim_rst_n trim_we trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 ventrack
co vout cesr 1u
resr cesr 0 10m
iload vout 0 dc 2m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1u 3.2m uic
wrdata sweep.dat v(vout)
.endc
.end
