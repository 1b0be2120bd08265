# Delay cell: fixed load too large for a 120 fF node

## Symptom
With the tap loads of the array (35 fF of wire and 15 fF of detector inputs a node) and a fine bank whose unit is about 23 ps at tt, the delay at coarse code 0 with F at mid-scale came to 0.62 to 0.64 of T/8 at tt. At ss_cold (the slowest corner for the fixed load, k = 1.59 to 1.64) that left less than 5 % of the coarse range below T/8 at the fast rate.

## Cause
The fixed load is larger than the budget allows at 120 fF. Removal runs at tt gave, in delay-equivalent linear capacitance:

| Part | fF a node |
|---|---|
| Tap wire and detector inputs | 50 |
| Fine bank with every unit off (63 units and the vernier) | 26 |
| Fine bank at mid-scale, on-state step of 32 units | 18 |
| Switch junctions of the coarse and range bits | 9 |
| Tap buffer, next cell's inputs, own drains | 10 |
| Cross-coupled inverters (W 0.42, L 2) | about 20 |

A source-drain-switched fine unit of W 0.42 and L 0.3 keeps about 0.74 of its step when off, not a third. The unit cannot be made smaller, because 2 % of tracking at ff_cold and the slow rate needs about 23 ps at tt.

## Fix
The inverter was made stronger, so that the node carries about 240 fF at lock (from the supply power at tt), and the fixed part is 0.5 of that. The cross-coupled inverters were removed. The range bench then holds at least 6.8 % of the coarse range at each end and 2.05 % of tracking at every corner. The cell draws about 19 uW at tt and the fast rate, about 1.7 times the power budget's share of a cell.
