# Logic flow: the gated clock showed no saving

## Symptom
With the search and tracking registers behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), the routed controller still reported 86.8 uW at tt, the same figure as with the registers held by enables. Setting an activity on the gate's enable or on its output moved nothing.

## Cause
OpenSTA gives every net of a clock network its clock's activity, two transitions a period, and ignores an activity set on such a net. The gate's output is traced as part of CLK's network, so its 51 registers and four tree buffers were counted as clocked in every cycle.

## Fix
The report script puts a generated clock on the gate's output after the timing checks, so no slack moves. A clock of an eighth of CLK makes as many edges as the two reads of a pair every sixteen cycles, the locked rate while EDGE8 dithers, and the block then draws 52.9 uW. A second report at a quarter of CLK gives 67.5 uW for pairs read every four cycles (the figure power_four_cycle_uw).
