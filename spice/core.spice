* ventrack core: error amplifier, tracking network and bias

.subckt core vin vref fb gate vss
xea vin vref fb gate nbias pbias vss ea
xtrack vin gate track
xbias vin nbias pbias vss bias
.ends core
