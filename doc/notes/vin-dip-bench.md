# VIN dip bench: two deck traps and the return from a collapsed output

## Symptom
A datasheet bench named `vin_dip`, like the sign-off bench, made every `signoff sim datasheet/ventrack.toml` run stop with "bench 'vin_dip' needs a name of its own", although `signoff validate` had accepted the file. In a scratch deck, a PWL time written as `2.5m+5n` without braces moved other points of the same source, with no error from ngspice.

## Cause
`datasheet/ventrack.toml` includes `signoff/ventrack.toml`, and bench names must be unique over a configuration and its includes. signoff reports the clash only when a simulation starts. ngspice reads an unbraced expression in a PWL as separate numbers.

## Fix
The datasheet bench is `vin_dip_recovery`. Every time in a PWL that is an expression is written in braces, as `{dip_start+edge}`.

We also saw that when VIN returns in 10 us from 1.4 V, with VOUT collapsed, the regulator starts up from a fast edge and VOUT peaks at 1.85 to 1.91 V over the five corners (`signoff sim datasheet/ventrack.toml vin_dip_recovery --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, 2026-12-25). The start-up row of 1.89 V is defined for a 1 ms ramp and holds there. The datasheet gives the peak for the fast return.
