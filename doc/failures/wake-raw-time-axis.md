# Wake bench: raw file with a wrong time axis

## Symptom
The first whole-circuit run at tt, fast rate, wrote a raw file of 68144 rows whose time axis ended at 3.4 us, although the transient ran to 11.6 us. The coarse code in it stepped every 73 ns instead of every three cycles (244 ns), and the measurement stopped with "tap 8 edges do not pair with tap 0 edges".

## Cause
The deck set `.options interp` together with a maximum step (250 ps) larger than the print step (50 ps). The file then held one row for each accepted time point, but labelled them with a uniform 50 ps time axis.

## Fix
The wake bench no longer sets `interp`, so the raw file holds the simulator's own time points. The measurement's check that every tap 8 edge pairs with a tap 0 edge is what caught it, and it stays.
