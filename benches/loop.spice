* ventrack loop gain, two-injection probe at FB
.include benches/trim_hold.spice

* supply and reference
vsupply vsupply 0 dc {vdd}
rsupply vsupply vin 50m
vreference vreference 0 dc 1.2
rreference vreference vref 10k

* regulator, broken at FB
xcore vin vref fbc gate 0 core
xpass vin gate vout pass
xdiv vout fbd 0 divider_held

* probe
vprobe fbc fbd dc 0 ac 1
iprobe 0 fbc dc 0 ac 0

* output capacitor and load
cout vout esr 1u
resr esr 0 10m
iload vout 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fbc) i(vprobe) v(gate) v(xcore.xtrack.x)

* three or more loads a decade, so that the least margin is not missed between them
compose loads_ma values 0 0.01 0.02 0.05 0.1 0.15 0.2 0.3 0.5 1 2 5 10 20
echo index load_ma > loop_loads.txt

let index = 0
while index < length(loads_ma)
  let load = loads_ma[index]
  let amps = load * 1e-3
  alter iload dc = $&amps
  op

  * We switch the probe with alter rather than alterparam, because a reset
  * would parse the whole netlist again for every run.
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 100meg
  set voltage_run = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 100meg

  * one frequency column, then real and imaginary parts of each vector
  let v1 = {$voltage_run}.v(fbc)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = v(fbc)
  let i2 = i(vprobe)
  wrdata loop_{$&index}.dat v1 i1 v2 i2
  echo $&index $&load >> loop_loads.txt

  * tracking zero, where |v(x)/v(gate)| across Cc reaches 1/sqrt(2)
  let track_ratio = abs(v(xcore.xtrack.x)/v(gate))
  meas ac zc when track_ratio=0.7071 rise=1
  let zc_khz = zc/1e3
  if index = 0
    echo "zc_0ma_khz = $&zc_khz"
  end

  if index = 13
    echo "zc_20ma_khz = $&zc_khz"
  end

  let index = index + 1
end
.endc

.end
