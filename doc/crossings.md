# Crossings

These runs lie outside CI. Each was run once on the commit named with it, and its figures come from the schematic.

## Wake over mismatch

The whole circuit was woken at tt, fast rate, with three mismatch draws (`make wake-mismatch`, which runs `signoff sim signoff/outside/wake_mismatch.toml wake --corner tt`), on the commit that delays the sampled phase in the chopper. Each draw locked at cycle 57.8 (4.70 us after PD fell), the same cycle as the nominal run. The lock error is the worst cycle from LOCK to the end of the run, timed from ph0 to ph8 at half the supply. The mean error over the 15 cycles between LOCK and the first frame shows where each draw's lock sits, apart from the tracking steps and code changes that set the worst cycle. The step error is the largest of the eleven steps between the twelve frames, in % of T/8.

| Draw | Lock error, worst cycle | Mean error from LOCK to the first frame | Step error, largest | Supply power over the frames |
|---|---|---|---|---|
| 1 | 0.0758 % (61.7 ps) | -3.0 ps | 2.69 % | 283.6 to 287.5 uW over the draws |
| 2 | 0.0760 % (61.8 ps) | 14.3 ps | 2.24 % | |
| 3 | 0.0717 % (58.3 ps) | 16.9 ps | 4.61 % | |

Every draw holds 0.25 % of T for the lock and 5 % of a tap for the steps. The worst cycle of each draw is about 40 ps above its mean, in one or two isolated cycles, so it follows the code changes of tracking and the frames more than the sampler's offset. The largest step error, 4.61 % in draw 3, is the step from code 0 to code 4 (4.52 % back from 4 to 0), which spans four intervals, so the mismatch of four intervals adds in one step. The three runs took 27.6 minutes of wall time and 80.6 CPU minutes together, three at once beside other work.
