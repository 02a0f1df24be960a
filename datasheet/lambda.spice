ventrack pass device and Mc against load: r_o, gmp, lambda and K = Rc/r_o
.include benches/trim_hold.spice

* supply
vsupply vin 0 dc {vdd}

* pass device, VOUT held at 1.8 V
vgate gate 0 dc 0 ac 0
xpass vin gate vout pass
vdrain vout 0 dc 1.8 ac 0

* Mc as in the track cell, its drain held at VIN so that VDS = 0
xmc1 m1 gate vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xmc2 m2 gate m1 vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xmc3 x gate m2 vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vmc x 0 dc {vdd} ac 0

* Rp of the track cell on its own node, so that its conductance adds to Mc's
xrp vin xp vin sky130_fd_pr__res_high_po W=0.35 L=150 mult=1 m=1
vrp xp 0 dc {vdd} ac 0

* divider at 1.8 V, the pass current at no load
xdiv vdiv fbdiv 0 divider_held
vdiv vdiv 0 dc 1.8

.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and stay
* visible from every later plot, so each result is copied there at once.
compose loads_ma values 0 0.05 0.1 0.2 0.5 1 2 5 10 20
let index = 0
let load = 0
let idiv = 0
let vin_dc = 0
let vgate_dc = 0
let step = 0
let id = 0
let gmp = 0
let gds = 0
let gmc = 0
let grp = 0
let gmp_floor = 0

* divider floor
op
let const.idiv = abs(i(vdiv))
let const.vin_dc = v(vin)
let idiv_ua = idiv*1e6
echo "idiv_ua = $&idiv_ua"

* drain current against gate voltage, for a first guess at each load
dc vgate 0 $&vin_dc 2m
let log_id = ln(abs(i(vdrain)) + 1e-15)
set sweep_plot = $curplot

* the divider floor, then the grid, each tagged by its load
foreach tag floor 50ua 100ua 200ua 500ua 1ma 2ma 5ma 10ma 20ma
  let const.load = loads_ma[index]*1e-3
  if index = 0
    let const.load = idiv
  end

  setplot $sweep_plot
  let above = log_id gt ln(load)
  let count = mean(above)*length(above)
  if count < 1
    echo "lambda: no gate voltage gives $&load A"
    quit 1
  end
  let const.vgate_dc = v(gate)[count - 1]

  * Newton steps on the gate voltage, a fixed count, from the 2 mV grid of the sweep
  let const.step = 0
  while step < 4
    alter vgate dc = $&vgate_dc
    op
    let const.id = i(vdrain)
    alter @vgate[acmag] = 1
    ac lin 1 1 1
    let const.gmp = abs(real(i(vdrain)))
    alter @vgate[acmag] = 0
    let const.vgate_dc = vgate_dc + (id - load)/gmp
    let const.step = step + 1
  end

  alter vgate dc = $&vgate_dc
  op
  let const.id = i(vdrain)
  alter @vgate[acmag] = 1
  ac lin 1 1 1
  let const.gmp = abs(real(i(vdrain)))
  alter @vgate[acmag] = 0

  * drain, Mc and Rp driven together: each current is read in its own source
  alter @vdrain[acmag] = 1
  alter @vmc[acmag] = 1
  alter @vrp[acmag] = 1
  ac lin 1 1 1
  let const.gds = abs(real(i(vdrain)))
  let const.gmc = abs(real(i(vmc)))
  let const.grp = abs(real(i(vrp)))
  alter @vdrain[acmag] = 0
  alter @vmc[acmag] = 0
  alter @vrp[acmag] = 0
  if index = 0
    let const.gmp_floor = gmp
  end

  let id_ma = id*1e3
  let vsg = vin_dc - vgate_dc
  let ro_kohm = 1e-3/gds
  let gmp_ms = gmp*1e3
  let lambda = gds/id
  let gmro = gmp/gds
  let rc_kohm = 1e-3/gmc
  let rcp_kohm = 1e-3/(gmc + grp)
  let k = gds/gmc
  let kp = gds/(gmc + grp)
  echo "id_{$tag}_ma = $&id_ma"
  echo "vsg_{$tag}_v = $&vsg"
  echo "ro_{$tag}_kohm = $&ro_kohm"
  echo "gmp_{$tag}_ms = $&gmp_ms"
  echo "lambda_{$tag} = $&lambda"
  echo "gmro_{$tag} = $&gmro"
  echo "rc_{$tag}_kohm = $&rc_kohm"
  echo "rcp_{$tag}_kohm = $&rcp_kohm"
  echo "k_{$tag} = $&k"
  echo "kp_{$tag} = $&kp"

  let const.index = index + 1
end

let gmp_range = gmp/gmp_floor
echo "gmp_range = $&gmp_range"
.endc

.end
