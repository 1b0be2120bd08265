# Benches: one co-simulation a run, one analysis a run

## Symptom
The first wake bench ran the outside PWM logic as a second Icarus co-simulation beside the controller. The controller's instance reported "mismatched XSPICE/co-simulator input counts: 10/0" and "This VVP simulation has already run and can not be reused", and its outputs stayed at zero. The first leakage bench printed the same message and ran its transient twice.

## Cause
ngspice loads Icarus once a process, so only one d_cosim instance can run, and a second analysis in the same process cannot reuse it. The leakage deck had `.meas` lines and a `run` in `.control`, so batch mode ran the transient before the control block ran it again.

## Fix
The controller keeps the one co-simulation. The wake bench first drove START, MATCH and CODE from PWL sources starting a fixed number of cycles after the worst-case wake. It now compiles a bench-only top around the logic (`benches/bugtick_wake_frames.sv`) into the same co-simulation, which makes the frames itself from the first cycle after LOCK and leaves those pins tied low. Pausing the transient with `stop` and continuing it with `resume` keeps the co-simulation running, unlike a second analysis. The leakage bench has no control block and measures with `.meas` alone.
