# Delay cell: no model bin for 0.42 um fingers

## Symptom
ngspice stopped with "could not find a valid modelname" on an nfet_01v8 of W 16.8, nf 40 (and of W 8.4, nf 20), while W 13.44, nf 32 ran.

## Cause
The kit bins on the finger width W/nf. In floating point 16.8/40 is 0.42000000000000004, which falls between the bins next to 0.42 um. Powers of two divide exactly and do not hit the gap.

## Fix
Finger widths are either 0.42 um times a power of two, or exactly representable (0.5 um and 1 um for the capacitor and range units).
