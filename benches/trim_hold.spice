* tap gates at the reset code, 16, for benches built of core, pass and divider.
* Icarus in d_cosim gives no outputs in an operating point and runs once a process,
* so small-signal and multi-analysis benches hold the gates where trim_ctrl puts them.
.subckt trim_hold sel_n31 sel_n30 sel_n29 sel_n28 sel_n27 sel_n26 sel_n25 sel_n24 sel_n23 sel_n22 sel_n21 sel_n20 sel_n19 sel_n18 sel_n17 sel_n16 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
vsel31 sel_n31 0 {vccd}
vsel30 sel_n30 0 {vccd}
vsel29 sel_n29 0 {vccd}
vsel28 sel_n28 0 {vccd}
vsel27 sel_n27 0 {vccd}
vsel26 sel_n26 0 {vccd}
vsel25 sel_n25 0 {vccd}
vsel24 sel_n24 0 {vccd}
vsel23 sel_n23 0 {vccd}
vsel22 sel_n22 0 {vccd}
vsel21 sel_n21 0 {vccd}
vsel20 sel_n20 0 {vccd}
vsel19 sel_n19 0 {vccd}
vsel18 sel_n18 0 {vccd}
vsel17 sel_n17 0 {vccd}
vsel16 sel_n16 0 0
vsel15 sel_n15 0 {vccd}
vsel14 sel_n14 0 {vccd}
vsel13 sel_n13 0 {vccd}
vsel12 sel_n12 0 {vccd}
vsel11 sel_n11 0 {vccd}
vsel10 sel_n10 0 {vccd}
vsel9 sel_n9 0 {vccd}
vsel8 sel_n8 0 {vccd}
vsel7 sel_n7 0 {vccd}
vsel6 sel_n6 0 {vccd}
vsel5 sel_n5 0 {vccd}
vsel4 sel_n4 0 {vccd}
vsel3 sel_n3 0 {vccd}
vsel2 sel_n2 0 {vccd}
vsel1 sel_n1 0 {vccd}
vsel0 sel_n0 0 {vccd}
.ends trim_hold

* the divider at code 16
.subckt divider_held vout fb vss
xdiv vout fb vss
+ sel_n31 sel_n30 sel_n29 sel_n28 sel_n27 sel_n26 sel_n25 sel_n24 sel_n23 sel_n22 sel_n21 sel_n20 sel_n19 sel_n18 sel_n17 sel_n16 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 divider
xhold
+ sel_n31 sel_n30 sel_n29 sel_n28 sel_n27 sel_n26 sel_n25 sel_n24 sel_n23 sel_n22 sel_n21 sel_n20 sel_n19 sel_n18 sel_n17 sel_n16 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 trim_hold
.ends divider_held

* the regulator at code 16, without its logic
.subckt ventrack_held vin vref vout vss
xcore vin vref fb gate vss core
xpass vin gate vout pass
xdiv vout fb vss divider_held
.ends ventrack_held
