# Delay cell: P and N halves skewed without cross-coupling

## Symptom
With the cross-coupled pair removed, the phases through the multiplexer came out alternately about 7.0 ns and 12.7 ns apart at tt, fast rate, near the lock code, against a tap of 10.2 ns. The differential crossings of the taps were evenly spaced, so the range bench, which times those, did not show it.

## Cause
Each tap buffer times its phase from the P ramp alone. Without coupling, the P and N halves of the line are two separate inverter chains, and the skew between them at tap k is the negative of the skew at tap k-1 plus the difference of the fall and rise delays. The skew therefore alternates in sign from tap to tap and never dies out. At tt the rise delay was 10.6 ns and the fall delay 8.6 ns, and the lead cell, driven by the sharp edges of the input stage, started the line with 3.5 ns of skew.

## Fix
The weak cross-coupled pair is back (W 0.42 um, L 1 um). It pulls the halves through their crossing together, so the skew settles to a constant value within a few cells and every phase interval is the same. The main inverters were made stronger (pfet W 0.64 um, nfet L 0.66 um) to win back the delay that the pair adds. With these sizes a three-cell chain at tt gave intervals of 9.53 ns and 10.00 ns after the sharp-edged lead cell, and the range bench holds at least 8.6 % of the coarse range at each end and 2.3 % of tracking at every corner. The cell draws about 25 uW at tt, fast rate.
