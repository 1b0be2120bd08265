# Tracking range under 2 % of T at the slow rate

## What was seen

The lock testbench prints the tracking range left on each side of F at LOCK. Around the behavioural line (coarse step 8 x 190 ps x k, R = 8, C0_SLOW = 56), the slow rate gives less than 2 % of T on the upper side at the slowest lines:

| Case | Coarse | F at LOCK | Down | Up |
|---|---|---|---|---|
| slow, k = 0.62 | 112 | 302 | 2.73 % | 1.89 % |
| slow, k = 0.70 | 92 | 319 | 3.26 % | 1.96 % |
| slow, k = 1.0 | 47 | 262 | 3.82 % | 3.63 % |
| fast, k = 0.62 | 55 | 279 | 5.05 % | 4.20 % |

In the bench's sweep of k from 0.6 to 1.75 in steps of 0.01 at the slow rate, the narrower side is at worst 1.77 % of T (1.69 % with steps of 0.005).

## Cause

The window search runs with F at 256 and keeps the highest code that reads early, so the fine search ends with F between 256 and 320. The upper side then holds as few as 191 units, which is about three coarse steps. A coarse step is 1/(c + c0) of T, and at the slow rate with the line near the top of the code range c + c0 reaches about 175, so three steps are only about 1.7 % of T.

## Fix

The coarse searches now run with F at 224, 32 units below mid-scale (half a coarse step for R = 8, about 0.7 of one for the built cell's R of 5.5), and the fine search starts again from 256. The fine search then ends with F between about 224 and 288, which leaves at least 223 units on either side for R = 8. The range bench's rows ``track_*`` hold the tracking range of the built cell at every corner and both rates.
