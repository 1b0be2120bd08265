# One late cycle at ff_hot, slow rate

## Symptom
In the CI run of the commit that merged the gated tracking controller (schematic, wake bench, ff_hot, 6.144 MHz), the total delay from ph0 to ph8 was 0.331 % of T long (539 ps) in one cycle, about 19 cycles after LOCK, and within 0.06 % in every other cycle after LOCK (median 23 ps). The row lock_slow (0.25 %) failed there, and wake_us rose from 9.61 us to 12.89 us, because the wake time counts to the last cycle outside the limit. The CI run of the commit before the samplers' compensation had met lock_slow at every corner (-0.093 % worst, ff_hot).

## What was measured
The late cycle is the edge launched by the CLK edge at which THERM changes from 1111111 to 0000000, the wrap from code 7 to code 0 in the frames. COARSE stays at 104 and F at 248 through it: a replay of the recorded EDGE4, EDGE8 and PD into the logic in Icarus reproduced the run's COARSE, THERM and LOCK, and shows no code change in the cycles around it. tap 0 crossed on time, and tap 8's ramps started about 15 to 25 mV behind the previous cycle's from the start of their swing, so the delay was added in the units before U8. VDDA dipped to 1.9395 V at the rising edge of ph4 in that cycle, where the multiplexer captures the new THERM, against 1.9455 and 1.9535 V in the cycles either side. At ff_cold, slow rate, the cycle before the wrap was 109 ps long, and no other corner or rate showed more than 130 ps.

## Cause
The multiplexer's THERM register. Each bit is a true-single-phase-clock flip-flop clocked by ph4, whose output stage floats while the clock is low: its pull-down is cut by the clock and its pull-up by the precharged second stage. The wake bench was run again at ff_hot, slow rate, with the register outputs, the phases and VDDA saved (schematic, `signoff sim signoff/bugtick.toml wake --corner ff_hot --at slow_rate=1` on a copy of the deck with those nets saved, 2026-12-24). A held low output crept up to about 0.6 V over the 81 ns half period from leakage alone. In the wrap cycle THERM fell on every bit at 0.23 of the cycle, just after ph4 had fallen: each first stage's output rose, the second stage's evaluate device shared its precharged node with the discharged node below it, and the output stage's pfet lifted every output to about 0.7 V at once, where it crept on to 0.87 V until the next capture. The seven select inverters that each output drives then drew crossing current from VDDA for about 70 ns, VDDA sagged by about 15 mV more than in the cycles around it, and the edge, which was running through U1 to U4 at that time, came out 89, 188, 339 and 562 ps late at ph1 to ph4; the late part stayed to ph8. The same run before the samplers' compensation had shown the same kind of late cycles after a wrap (up to 141 ps), inside the limit.

## Fix
A weak keeper on each bit, an inverter of L 1 um from the restored output back to the output stage, which the output stage overrides about five times over. The same run with the keepers gave a worst cycle of 0.030 % (lock_slow) and a largest deviation of any phase from its median after LOCK of 43 ps (was 562 ps), with the wake time 9.61 us; tt, fast rate, gave 4.70 us and 0.077 %. A new bench runs the multiplexer alone at the slow rate with every bit falling and rising together, and its own row mux_register_hold (at most 0.2 V from a rail) reads 5.7 to 10.5 mV over the five corners with the keepers and 648 mV at ff_hot without them, which is the planted fault tests/faults/mux_register_keeper.patch.
