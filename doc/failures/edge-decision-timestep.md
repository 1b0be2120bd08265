# Edge bench: decision inside one long time step

## Symptom
With no mismatch at all, the edge bench found the flip 120 ps late in chop state 0 and 155 ps early in state 1, although the tap and REF ramps come from identical cells with identical loads. A run without a step limit also stopped with "Timestep too small" at the second clock edge.

## Cause
ngspice stepped 500 ps straight across the rising edge of CK, so the comparator's whole integration and regeneration fell inside one step and its result came from the integration error, not from the inputs. The same slow ramps let the step grow before the second edge, where the step control then failed.

## Fix
The bench limits the step to 100 ps. At tt with no mismatch the search then finds both states within the 4 ps bracket of zero, as a 50 ps limit does. A 200 ps limit still moved the result by 20 to 30 ps.
