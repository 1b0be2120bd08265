# One late cycle at ff_hot, slow rate

## Symptom
In the CI run of the commit that merged the gated tracking controller (schematic, wake bench, ff_hot, 6.144 MHz), the total delay from ph0 to ph8 was 0.331 % of T long (539 ps) in one cycle, about 19 cycles after LOCK, and within 0.06 % in every other cycle after LOCK (median 23 ps). The row lock_slow (0.25 %) failed there, and wake_us rose from 9.61 us to 12.89 us, because the wake time counts to the last cycle outside the limit. The CI run of the commit before the samplers' compensation had met lock_slow at every corner (-0.093 % worst, ff_hot).

## What was measured
The late cycle is the edge launched by the CLK edge at which THERM changes from 1111111 to 0000000, the wrap from code 7 to code 0 in the frames. COARSE stays at 104 and F at 248 through it: a replay of the recorded EDGE4, EDGE8 and PD into the logic in Icarus reproduced the run's COARSE, THERM and LOCK, and shows no code change in the cycles around it. tap 0 crossed on time, and tap 8's ramps started about 15 to 25 mV behind the previous cycle's from the start of their swing, so the delay was added in the units before U8. VDDA dipped to 1.9395 V at the rising edge of ph4 in that cycle, where the multiplexer captures the new THERM, against 1.9455 and 1.9535 V in the cycles either side. At ff_cold, slow rate, the cycle before the wrap was 109 ps long, and no other corner or rate showed more than 130 ps.

## Cause
Not found yet. The timing points at the multiplexer's capture of a full THERM change, or at the supply and ground disturbance that comes with it, while the edge runs through U5 to U8 at the slow rate. The change in the phase loads and the chopper's input inverter, the frames started at LOCK, and U4 stopped at LOCK all came in the same CI run.

## Next
Run the wake bench at ff_hot, slow rate, with VDDA, tap 4 to tap 7 and the multiplexer's select lines saved, once on this commit and once on the commit before the compensation, and run the taps bench with a THERM wrap at ff_hot to see the cycle in a short bench.
