* ventrack bias start-up: 10 ms VIN ramp and a start from the zero-current state
.include benches/trim_hold.spice
* core, pass and divider at the top of the deck, as in spice/ventrack.spice, so that
* the initial conditions reach the labelled nets of the extracted core

* ramp from 0
vramp vinr 0 pwl(0 0 10m {vdd})
rramp vinr vin1 50m
vref1 vrefs1 0 1.2
rref1 vrefs1 vref1 10k
xcore1 vin1 vref1 fb1 gate1 0 core
xpass1 vin1 gate1 vout1 pass
xdiv1 vout1 fb1 0 divider_held
co1 vout1 cesr1 1u
resr1 cesr1 0 10m
rload1 vout1 0 18k

* full VIN from the first instant, bias held at zero current by the initial condition.
* Its current is read 1 ms on: left alone, leakage alone lifts the zero state in about 10 ms.
vfull vinf 0 pwl(0 {vdd} 1 {vdd})
rfull vinf vin2 50m
vref2 vrefs2 0 1.2
rref2 vrefs2 vref2 10k
xcore2 vin2 vref2 fb2 gate2 0 core
xpass2 vin2 gate2 vout2 pass
xdiv2 vout2 fb2 0 divider_held
co2 vout2 cesr2 1u
resr2 cesr2 0 10m
rload2 vout2 0 18k
.ic v(vin2)={vdd} v(gate2)={vdd}
.ic v(xcore2.pbias)={vdd}
.ic v(xcore2.nbias)=0 v(xcore2.xbias.su)=0

* probe mirrors: a copy of the bias PMOS diode reads the reference current
xprobe1 p1 xcore1.pbias vin1 vin1 sky130_fd_pr__pfet_g5v0d10v5 L=16 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
vprobe1 p1 0 0.9
xprobe2 p2 xcore2.pbias vin2 vin2 sky130_fd_pr__pfet_g5v0d10v5 L=16 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
vprobe2 p2 0 0.9

.control
set num_threads=1
save i(vprobe1) i(vprobe2) v(vout1) v(vout2)
tran 2u 12m uic
meas tran iramp avg i(vprobe1) from=11.5m to=12m
meas tran ifull avg i(vprobe2) from=0.9m to=1m
meas tran vout_ramp_v find v(vout1) at=12m
meas tran vout_full_v find v(vout2) at=1m
let iramp_ua = iramp*1e6
let ifull_ua = ifull*1e6
let ibias_ua = iramp_ua
if ifull_ua < iramp_ua
  let ibias_ua = ifull_ua
end

echo "ibias_ua = $&ibias_ua"
echo "ibias_ramp_ua = $&iramp_ua"
echo "ibias_full_ua = $&ifull_ua"
.endc
.end
