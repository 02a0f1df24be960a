* ventrack: 1.8 V, 20 mA pole-zero tracking LDO

.subckt ventrack vin vref vout vss
xcore vin vref fb gate vss core
xpass vin gate vout pass
xdiv vout fb vss divider
.ends ventrack
