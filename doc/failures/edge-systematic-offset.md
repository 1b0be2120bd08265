# Sampler systematic offset

## Symptom
Without mismatch, the chopped edge offset of the first StrongARM sampler was 59 ps at tt, 89 ps at ss_cold, 104 ps at ss_hot, 37 ps at ff_cold and 54 ps at ff_hot (edge bench, nominal, schematic). A positive offset means that the sampled phase may rise that long after the clocking phase and still read high, so U8 locked the line about that much short of T, and the whole shortfall landed in interval 8.

## Cause
The sampler decides some time after its clock crosses mid-supply, when its input pair has integrated enough charge, and that time grows with the slower devices at ss. The chopper's local complement (one inverter) moved the crossing of the two sampled signals by only about half an inverter delay.

## Fix
The chopper now takes the sampled phase through two inverters before its swap: the first inverts it, and the second makes the true copy from the inverted one, so the sampled crossing lies about one and a half inverter delays after the phase. The first inverter's nfet is long (L 0.65 um), which sets the delay of the rising phase, the one that U8 samples at lock, without widening the load on the phase. With minimum devices the offset was still 50 ps at tt, at L 0.5 um it was 4 ps at tt and 34 ps at ss_cold, and at L 0.6 um -7 ps at tt and 25 ps at ss_cold. At L 0.65 um it is -12.6 ps at tt, 20.1 ps at ss_cold, 11.1 ps at ss_hot, -17.7 ps at ff_cold and -17.5 ps at ff_hot (edge bench, nominal, schematic), within the 25 ps that the lock budget gives it. A chain of two plain inverters on the sampled phase before the complement gave -48 ps at tt, too much delay.

Every phase now carries two loads of that inverter: ph0 carries U8's chopper and the local complement for U4, built the same way, and every other phase carries two dummies.
