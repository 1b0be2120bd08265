# Edge detector offset, attempt 2

## Change
The comparator's nfet input pairs were replaced by pfets whose sources sit on VDDA, so that the N ramp (about 0.21 V at the decision) conducts as well as the P ramp (about 0.93 V), and so that the clock swings no input source. A pfet switch on local CKB connects each pair's drains to a cross-coupled pfet, the outputs are reset low by nfets, and a NOR latch holds the decision. The P-ramp inputs (MAP, MBP) are W 0.84, the N-ramp inputs (MAN, MBN) W 0.42, all at L 0.15, because a pfet at L 0.5 is nearly off at 0.93 V. The ports are unchanged, and the chopper and bugtick_refload were not changed.

## Results
Every figure below is from the schematic, on benches/edge.sp through signoff/dev_edge.toml (`signoff sim ... edge`), unless the row says otherwise.

| Figure | Corner, samples | Attempt 2 comparator | Attempt 1 comparator (kept) |
|---|---|---|---|
| Chopped offset sigma (edge_offset) | tt, 30 | 118.5 ps, all 30 with a value (-234 to 374 ps) | about 84 ps, 5 of 30 without a value (attempt 1, not rerun) |
| Unchopped offset sigma | tt, 30 | 218.9 ps (-414 to 418 ps) | |
| edge_read_mismatch (edge_hold) | tt, 30 | 0 in every sample | |
| Chopped offset | tt, nominal | -1.9 ps (-1.9 ps in each state) | -2.0 ps |
| Chopped offset | ss_cold, nominal | -0.3 ps (unchopped -17.5 ps) | 0.1 ps |
| Chopped offset | ss_hot, nominal | 0.0 ps (unchopped -2.0 ps) | -1.9 ps |
| Chopped offset | ff_cold, nominal | 145.0 ps (unchopped 145.0 ps) | 0.0 ps |
| Chopped offset | ff_hot, nominal | 111.5 ps (unchopped -53.9 ps) | 0.0 ps |
| edge_read_mismatch | every corner, nominal | 0 | |

The row is not closed, and the attempt 2 comparator is worse than the attempt 1 comparator at tt over mismatch and at both ff corners without mismatch. Its sheet was therefore not kept, and the design still carries the attempt 1 comparator.

The tap load and power come from a separate deck that drives one chopper and comparator from ideal 2 ns ramps at tt and integrates the charge drawn by each tap source over a whole edge, divided by 1.8 V. Both edges and both chop states agree within 1 %.

| Figure | Attempt 2 | Attempt 1 (kept) |
|---|---|---|
| Load of one detector pair, P tap node | 3.8 fF | 6.1 fF |
| Load of one detector pair, N tap node | 3.3 fF | 3.55 fF |
| bugtick_refload on each node | 3.9 fF | 3.9 fF |
| Chopper and comparator supply power, 12.288 MHz | 1.96 uW | 2.36 uW |

The input weights were measured at tt by a 10 mV source in series with the tap line into the chopper. On the P line it moved the flip by 39.6 ps, and on the N line by -15.8 ps, so the P ramp weighs 2.5 times the N ramp.

## Cause
Two ideal samplers, run on the seeds of samples 1 to 6 in place of the comparator, separate the bench, the chopper and the comparator. An ideal sampler of (TAPP - TAPN) - (REFP - REFN) at the rising edge of CK gave chopped offsets within 3 ps, the bench's resolution, so the bench's reference is sound. The same sampler on the chopper's outputs, with no gate load on them, gave -1.0, -13.8, 16.1, -6.1, 11.7 and 11.0 ps (sigma 11.8 ps). The swap switches therefore use most of the budget on their own. At 0.93 V both devices of a minimum transmission gate are barely on, so in the nominal run the P inputs lagged their taps by about 90 ps (17 mV at 0.19 V/ns), and the mismatch of that lag does not chop.

The TAP and REF pairs also differ in common mode at the decision. In sample 1 at zero skew TAPP - REFP was 73 mV and TAPN - REFN was -18 mV, so the pair common modes differ by 27 mV against a differential signal of 91 mV. A comparator that weighs P and N unequally turns this into an offset that chopping keeps, because it is a real difference between TAP and REF. The attempt 2 comparator weighs them 2.5 to 1, and its P inputs at 0.87 V gate drive are in weak inversion, so the weight holds only for small signals.

The attempt 2 comparator also decides slowly. In sample 1 at a differential of -85 mV (TAPP - REFP of -17.5 mV and TAPN - REFN of 67.7 mV, both pointing late) it read the tap early in both chop states. A rerun of chop state 0 with a 10 ps step limit, against the bench's 100 ps, read early as well. Both outputs rose to about 0.85 V, where the pfet path and the nfet latch conduct together, the early lead of the correct side was lost, and regeneration finished about 0.5 ns after CK.

A pfet input cannot weigh both ramps alike in saturation. In a DC sweep at tt, the gain of an L 0.15 pfet at 0.21 V over its gain at 0.93 V is 0.94 at 0.1 V drain-source voltage, 1.48 at 0.3 V and 2.3 to 2.6 in saturation, and at L 0.5 it is above 6 everywhere. Keeping the inputs near 0.1 V gives too little gain against the latch's mismatch.

## Variants also measured
None of these was kept.

| Variant | Result |
|---|---|
| As attempt 2, all inputs W 0.84, switches and latch W 0.42 | tt, 30 samples: 16 of 30 without a value, per-state offsets up to 0.5 ns |
| N-ramp inputs W 1.0 | tt nominal: -105 and -34 ps in the two chop states (latch nfets W 0.84), or -37.6 ps in both (W 0.42) |
| nfet pair for the P ramps (W 0.42), pfet pair for the N ramps (W 1.68), separate clocked tails, outputs shorted to mid-supply in reset, NAND latch with CK-gated set inputs | see below |

In the last variant the pfet pair added no gain. With the outputs near 0.9 V, the latch pfets need their sources above about 1.6 V, so the pfet inputs sit in deep triode (about 20 mV across them) and act as switches. A 10 mV step moved the flip by 54.4 ps on the P line and by 0.03 ps on the N line. Over 30 samples at tt, 10 gave no value (a bracket saturated), and the other 20 gave a chopped sigma of 88.9 ps (-136 to 173 ps) and an unchopped sigma of 218.4 ps, with no EDGE read mismatch. Its nominal chopped offsets were 1.9 ps at ss_cold and ss_hot, -33.9 ps at ff_cold (unchopped -65.5 ps) and -2.3 ps at ff_hot, with no EDGE read mismatch. Its pair load is 3.4 fF on the P node and 4.7 fF on the N node, and its power 2.85 uW.

## Next
The P ramp should go to an nfet pair, which is in strong inversion at 0.93 V, and the N ramp to a pfet pair with room to saturate. Each pair needs its own tail and its own output nodes (a two-stage, double-tail arrangement), and the two currents should be summed ahead of the latch, with the widths set for equal transconductance at tt. The pair common modes then cancel to the matching of the two transconductances. The P-side swap switches should be widened, while the N side, at 0.21 V, passes through a fully on nfet. bugtick_refload must follow any change of the comparator's input devices, and the present dummy already models the P node at 3.9 fF against 6.1 fF measured.
