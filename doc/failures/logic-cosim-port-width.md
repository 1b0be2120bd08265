# Co-simulation: a 33-bit output port hung the wake bench

## Symptom
With U4's enable added as a 33rd bit of the logic's output vector, both wake runs at tt spun for 51 CPU minutes without finishing, against about 25 minutes for a normal run. A profile put all of the time in the step function of ngspice's Icarus shim (ivlng.so), with the Verilog thread waiting.

## Cause
The shim passes each port of the cosimulated module as one Verilog vector word, 32 bits of value and 32 of unknown. Its output loop starts from the port's top bit with a 32-bit mask, so a 33-bit port shifts the mask out of range and the loop never clears the changed bits. The Icarus testbenches did not see it, because they do not go through the shim.

## Fix
The enable is a second output port of bugtick_logic, declared after the 32-bit vector, and it is listed last on the d_cosim device and its output bridge. A short co-simulation of the logic alone read COARSE, CLR, LOCK and the enable in their places, with the enable falling at LOCK. Every cosimulated port must stay at 32 bits or fewer.
