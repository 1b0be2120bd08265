# Delay cell: cross-coupling costs the low-end margin

## Symptom
With weak cross-coupled inverters (W 0.42, L 2) between OUTP and OUTN, the range bench at ss_cold gave a spare of 4.9 % of the coarse range below T/8 at the fast rate and 4.8 % at the slow rate, and the cell drew 24.5 uW at tt near the lock code.

## Cause
The cross-coupled pair loads each node with its gate (about 14 fF) and fights each transition until the outputs cross, which adds about 0.9 ns of fixed delay at tt and about 20 % to the supply power. A weaker pair needs a longer channel and loads the node more, and a shorter one fights harder.

## Fix
The cross-coupling was first removed. The two inverters run as separate halves, and the tap's differential crossing is what is timed. Without it, and with the inverter then weakened by about 10 % to save power, the cell gives 8.9 % and 10.0 % at ss_cold.

Removing it broke the phase intervals (see the note on P and N skew), so a pair of W 0.42 um and L 1 um is back, with stronger main inverters to win back the delay. The range bench holds at every corner with it.
