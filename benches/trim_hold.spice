* tap gates held at a code, for benches of core, pass and divider. Icarus in d_cosim gives
* no outputs in an operating point and runs once a process, so small-signal and
* multi-analysis benches hold the gates where trim_ctrl puts them after reset, code 16.
* A deck can move them with a later .param held_code.
.param held_code=16

.subckt trim_hold sel_n31 sel_n30 sel_n29 sel_n28 sel_n27 sel_n26 sel_n25 sel_n24 sel_n23 sel_n22 sel_n21 sel_n20 sel_n19 sel_n18 sel_n17 sel_n16 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
vsel31 sel_n31 0 {vccd*(held_code != 31)}
vsel30 sel_n30 0 {vccd*(held_code != 30)}
vsel29 sel_n29 0 {vccd*(held_code != 29)}
vsel28 sel_n28 0 {vccd*(held_code != 28)}
vsel27 sel_n27 0 {vccd*(held_code != 27)}
vsel26 sel_n26 0 {vccd*(held_code != 26)}
vsel25 sel_n25 0 {vccd*(held_code != 25)}
vsel24 sel_n24 0 {vccd*(held_code != 24)}
vsel23 sel_n23 0 {vccd*(held_code != 23)}
vsel22 sel_n22 0 {vccd*(held_code != 22)}
vsel21 sel_n21 0 {vccd*(held_code != 21)}
vsel20 sel_n20 0 {vccd*(held_code != 20)}
vsel19 sel_n19 0 {vccd*(held_code != 19)}
vsel18 sel_n18 0 {vccd*(held_code != 18)}
vsel17 sel_n17 0 {vccd*(held_code != 17)}
vsel16 sel_n16 0 {vccd*(held_code != 16)}
vsel15 sel_n15 0 {vccd*(held_code != 15)}
vsel14 sel_n14 0 {vccd*(held_code != 14)}
vsel13 sel_n13 0 {vccd*(held_code != 13)}
vsel12 sel_n12 0 {vccd*(held_code != 12)}
vsel11 sel_n11 0 {vccd*(held_code != 11)}
vsel10 sel_n10 0 {vccd*(held_code != 10)}
vsel9 sel_n9 0 {vccd*(held_code != 9)}
vsel8 sel_n8 0 {vccd*(held_code != 8)}
vsel7 sel_n7 0 {vccd*(held_code != 7)}
vsel6 sel_n6 0 {vccd*(held_code != 6)}
vsel5 sel_n5 0 {vccd*(held_code != 5)}
vsel4 sel_n4 0 {vccd*(held_code != 4)}
vsel3 sel_n3 0 {vccd*(held_code != 3)}
vsel2 sel_n2 0 {vccd*(held_code != 2)}
vsel1 sel_n1 0 {vccd*(held_code != 1)}
vsel0 sel_n0 0 {vccd*(held_code != 0)}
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
