* ventrack code writes at one load: from the reset code to two trimmed codes and across the range
.include setup.spice
.include writes.spice
.csparam write_stop=write_stop

vsup vsup 0 pwl(0 0 1m {vdd})
rsup vsup vin 50m
vrefs vrefs 0 1.2
rref vrefs vref 10k
xldo vin vref vout 0 vccd trim_clk trim_rst_n trim_we trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 ventrack
co vout cesr 1u
resr cesr 0 10m

* started into 2 mA, then the load of the run from load_step on, with 1 us edges
iload vout 0 pwl(0 2m {load_step} 2m {load_step+1u} {write_load})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
let stop = write_stop
tran 1u $&stop uic
wrdata writes.dat v(vout)
.endc
.end
