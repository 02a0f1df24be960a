toy loop of known return ratio for tests/test_loopgain.py
* Written by ngspice 45 with ngbehavior=hsa and numdgt=10 in .spiceinit.

* core: gain 1000, pole at 100 Hz, loaded input
rin fbc 0 100k
cin fbc 0 1p
e1 n1 0 fbc 0 1000
r1 n1 gate 1k
c1 gate 0 1.5915494u

* pass: inverting, 1 Ohm output
e2 n2 0 gate 0 -1
ro n2 vout 1
co vout esr 1u
resr esr 0 10m

* divider with feed-forward capacitor
rtop vout fbd 20k
cff vout fbd 10p
rbot fbd 0 40k

vprobe fbc fbd dc 0 ac 1
iprobe 0 fbc dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1 100meg
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 5 1 100meg
let v1 = {$voltage_run}.v(fbc)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(fbc)
let i2 = i(vprobe)
wrdata toy_loop.dat v1 i1 v2 i2
.endc

.end
