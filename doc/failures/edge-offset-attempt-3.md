# Edge detector offset, attempt 3

## Change
The cells of this attempt are kept on the branch circuit2-detector and are not in the circuit, which still carries the first detector, because they did worse over mismatch.

The comparator's TAP pair (MAP, MAN) and REF pair (MBP, MBN) were put on separate tails of equal current (MTA, MTB, W 0.42 at L 0.5), so that each tail, and not the ramps' common mode, sets its pair's current. The chopper now takes its clock from an inverter on TAPN (MEP, MEN) whose trip point is about 0.72 V at tt, in place of PH, so that the comparator samples near the crossing of the P and N ramps while both nfet pairs conduct. Identical inverters load TAPP, REFP and REFN in the chopper and both inputs of bugtick_refload, and the dummy tail follows the new tail. The swap switches, the toggle and the XOR output stage were not changed. The unit gains 16 MOSFETs (133 against 117).

The edge bench now widens its bracket to 1024 ps with 9 halvings (2 ps resolution as before) and prints a sample whose bracket saturates at its edge, so that no sample drops out.

## Results
Every figure is from the schematic, on the edge bench (`signoff sim signoff/bugtick.toml edge --corner tt --samples 30 -j 2`).

| Figure | tt, 30 samples | tt, nominal |
|---|---|---|
| Chopped offset sigma (edge_offset, limit 20 ps) | 133.7 ps (-250.5 to 337.8 ps), all 30 with a value, none saturated | -2.0 ps |
| Unchopped offset sigma (35 ps in the lock budget) | 161.1 ps (-396.0 to 427.3 ps) | -2.0 ps |
| edge_read_mismatch (edge_hold) | 0 in every sample | 0 |

In the nominal run CK rises 0.49 ns after the differential crossing (2.02 ns before the change), where the P ramps are at 0.68 V and the N ramps at 0.53 V, so both pairs conduct at the decision. The planted chopper fault still applies and still fails edge_hold (10 mismatched reads at tt, nominal). Without mismatch (`signoff sim signoff/bugtick.toml edge --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`), the chopped offset is -2.0 ps at ss_cold, -2.0 ps at ss_hot, -2.0 ps at ff_cold and -2.0 ps at ff_hot (unchopped -2.0 ps at each), with no EDGE read mismatch at any corner.

## Cause
Not found. Sampling near the crossing did not reduce the spread, and chopping removes little of it (134 ps against 161 ps), so most of the offset does not change sign with the chop state. The two states also disagree by several hundred picoseconds in some samples (sample 7: -18 ps unchopped, 227 ps chopped, so about 473 ps in the second state), which points at a path that differs between the states, such as the swap switches (still minimum transmission gates) or the settling of the inputs after the switches at the decision, rather than at the pairs. The narrow tails also slow the decision, so the ramps move by about 0.3 V of differential while the pairs integrate.

## Next
Measure the residual with the ideal-sampler split used for attempt 2 on a few seeds before another comparator change, and separate the switches, the pairs and the timing of the decision. The chop correction at the latch's inputs and the toggle on the falling edge of the phase are not in this attempt.

## Conclusion
The ramp comparator was given up after this attempt. At its decision the inputs move by about 0.5 V/ns and reach the pairs through switches that are barely on, so a millivolt of offset or of switch settling is several picoseconds, and no sizing of that comparator can reach 20 ps. The detector now samples a sharp phase with a StrongARM clocked straight by its own phase (attempt 4), and the CI run of the samplers measured 7.48 ps sigma after chopping and 10.4 ps before, over 30 samples at tt on the schematic.
