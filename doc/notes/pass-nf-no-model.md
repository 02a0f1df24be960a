# Pass device with nf=100: no model bin

## Symptom
ngspice stopped with `could not find a valid modelname` on the pass device written as one pfet_g5v0d10v5 of W=2000 and nf=100.

## Cause
The kit bins the 5 V models by total width, and no bin covers 2 mm, whatever the finger count.

## Fix
The pass device is 100 parallel copies of one 20 um finger (`mult=100` in xschem, `m=100` in the netlist). This is also the unit that Mc copies.
