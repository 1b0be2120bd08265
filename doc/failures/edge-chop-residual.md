# Edge detector: offset that chopping does not remove

## Symptom
Over 30 mismatch samples at tt, the offset averaged over both chop states spread by 84 ps (sigma of the 18 samples whose search stayed inside a 256 ps bracket), against a limit of 20 ps. In several samples the comparator called the tap late in both chop states over the whole bracket.

## Cause
Two effects were seen in one sample with the waveforms at the decision instant.

The comparator samples about 2 ns after the differential crossing of the ramps, when TAPP is near 0.9 V and TAPN near 0.27 V. The nfet pair on the N inputs is then almost off, so the decision follows TAPP against REFP and not the difference of the two differential ramps. Mismatch between the delay cells shifts the P and N ramps by different amounts (20 mV against 27 mV of opposite sign in that sample), and that difference does not change sign with the chop state.

When CK rises, the common source falls from about 1.25 V to ground and kicks the input gates down by about 200 mV. Each gate recovers through a minimum swap switch of several kilohms while the comparator is still integrating, and the swap puts different switches in the path in each state. Doubling the switches to W = 0.84 um took the residual of that sample from 56 ps to 18 ps, but raised the load of one detector pair from 3.9 fF to 6.5 fF on each tap node.

## Fix
Not closed. The comparator needs both input pairs in conduction at the sampling instant, or a reference that it follows by design, and a smaller kick on its inputs.
