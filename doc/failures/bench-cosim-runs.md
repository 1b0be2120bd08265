# Benches: one co-simulation a run, one analysis a run

## Symptom
The first wake bench ran the outside PWM logic as a second Icarus co-simulation beside the controller. The controller's instance reported "mismatched XSPICE/co-simulator input counts: 10/0" and "This VVP simulation has already run and can not be reused", and its outputs stayed at zero. The first leakage bench printed the same message and ran its transient twice.

## Cause
ngspice loads Icarus once a process, so only one d_cosim instance can run, and a second analysis in the same process cannot reuse it. The leakage deck had `.meas` lines and a `run` in `.control`, so batch mode ran the transient before the control block ran it again.

## Fix
The wake bench drives START, MATCH and CODE from PWL sources launched on rising CLK edges, starting a fixed number of cycles after the worst-case wake, and the controller keeps the one co-simulation. The leakage bench has no control block and measures with `.meas` alone.
