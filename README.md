# bugtick

Bugtick is the fine-time stage of a hearing-aid class-D pulse generator on SKY130. It is an eight-tap delay line whose total delay is locked to one period of the counter clock (12.288 MHz, or 6.144 MHz with SLOW high), so that the falling edge of a PWM pulse can be placed on any of eight equal phases. The line sits on its own supply behind a power-down header, and a SystemVerilog controller locks it again within microseconds of every wake.

```
            VDD --[header]-- VDDA (line, detectors, mux, flip-flop, code drivers, controller, sequencer)
CLK -> input stage -> lead -> U0 -> U1 -> U2 -> ... -> U8 -> terminator
                              |t0   |t1              |t8
                              ph0   ph1 ...          ph8
      ph0..ph7 -> thermometer mux -> reset sense amp --+
      ph0 -> dummy mux leg -> set sense amp -----------+-> SR latch -> PWM
Each unit Uk: delay cell, tap buffer, chopper, StrongARM sampler clocked by phk -> EDGE[k]
   sampled phase: U8 takes ph0 one period later, U4 ph0 inverted, the others REF
EDGE[4], EDGE[8] -> controller -> COARSE[6:0], FINE[5:0], VERN[8:1] -> code drivers
START, MATCH, CODE[2:0] -> sequencer -> SET_Q, RST_Q, CLR, THERM[6:0]
PD -> wake reset (on VDD) -> reset of controller and sequencer
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads), not from an extracted layout, and was printed by `signoff run signoff/bugtick.toml` in CI unless the row names another run. The figures are from the CI run of 2026-12-24 on a clean clone of the commit that added keepers to the multiplexer's THERM register (after the ten-cycle taps bench), which ended SIGNOFF OPEN. No row has been simulated on a drawn layout yet. The estimated wire loads are the same at every corner, because no bench applies the corners' wire_scale (1.15 at ss, 0.85 at ff) to them yet, which stands in `signoff/pending`. Rows that are not met, or not built yet, stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Corner | Source | State |
|---|---|---|---|---|---|
| range_low_fast, range_high_fast | at least 5 % of the coarse range spare | 9.5 % (ss_cold), 44.9 % (ff_cold) | worst of five | schematic | met |
| range_low_slow, range_high_slow | at least 5 % | 8.6 % (ss_hot), 14.5 % (ff_cold) | worst of five | schematic | met |
| track_down_fast, track_up_fast | at least 2 % of T | 4.74 %, 4.75 % | ff_cold | schematic | met |
| track_down_slow, track_up_slow | at least 2 % of T | 2.33 %, 2.33 % | ff_cold | schematic | met |
| edge_hold | 0 decisions | 0 | all five | schematic | met |
| edge_offset | sigma at most 20 ps | 8.15 ps | tt, 30 samples | schematic | met |
| edge_offset_unchopped | sigma at most 20 ps (reported) | 12.5 ps | tt, 30 samples | schematic | met |
| leakage | at most 0.5 uA | 0.037 uA | ff_hot | schematic | met |
| pwm_quiet_powerup | within 0.2 V of ground | 0.033 V | ff_hot, worst of five | schematic | met |
| power_logic | at most 200 uW | 52.9 uW | tt, stated activities (sixteen-cycle reads) | routed netlist | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 7.74 ns, 0.37 ns | ss 100 C 1.60 V | routed netlist | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 9.34 ns, 0.12 ns | ff -40 C 1.95 V | routed netlist | met |
| flow_route, flow_antenna | 0 | 0, 0 | | routed netlist | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| wake_fast, wake_slow | at most 10 us, 20 us | 5.03 us (ff_hot), 9.93 us (tt) | worst of five | schematic | met |
| wake_fast_stretch | at most 6 us (stretch) | 5.03 us | ff_hot, worst of five | schematic | stretch, met |
| lock_fast | within 0.25 % of T | 0.083 % | ff_cold, worst of five | schematic | met |
| lock_slow | within 0.25 % of T | 0.138 % | ff_cold, worst of five | schematic | met |
| function_typical | at most 5 % of a tap | 0.76 % | tt, fast rate | schematic | met |
| function_corners | at most 5 % of a tap | 0.98 % | tt, slow rate, worst of ten | schematic | met |
| pwm_quiet_fast, pwm_quiet_slow | within 0.2 V of ground | 0.032 V, 0.032 V | ff_hot, worst of five | schematic | met |
| power_analog | at most 200 uW | 279.7 uW | tt, fast rate | schematic | not met |
| tap_interval_1 to 8 | sigma at most 1.5 % of a tap | 2.22 % to 2.83 % | tt, 30 samples, at the tt locked code | schematic | not met |
| mux_register_hold (own) | at most 0.2 V from a rail | 10.5 mV | ss_cold, worst of five | schematic | met |
| model_wake, logic_bench | see the specification | | | | pending |
| thdn_stretch | at most -90 dB (stretch) | not built | | model | pending |

The power-down current of the whole IP is the leakage row plus the wake reset block's own leakage, which the flow's power report gives as 0.109 uA at ff, 100 C, 1.95 V, so 0.146 uA in all against 0.5 uA.

### Whole circuit

The whole circuit (1,827 MOSFETs with the controller and sequencer in d_cosim) runs in ngspice from the wake bench, `benches/wake.sp`. From PD falling it wakes, locks and tracks, and from the first cycle after LOCK it runs twelve back-to-back two-cycle frames (the eight codes, the wrap 7 to 0, and the pairs 4 to 0 and 0 to 7) through the flip-flop to PWM. ngspice can run only one Icarus co-simulation, so the frames come from a bench-only top around the product logic in that co-simulation (`benches/bugtick_wake_frames.sv`). It samples LOCK on rising CLK as the sequencer samples START, and the START, MATCH and CODE pins are tied low. The deck pauses the transient when LOCK rises and ends it 27 cycles later, about a cycle after the last frame's pulse. Without LOCK the run ends at cycle 102 and the measurement fails. The measurement finds the frames from the first rising CLK after LOCK, reads each frame's code from THERM, and fails if a frame or its pulse is missing or the run ended before the last frame.

The figures below are from the schematic, printed by the CI run of 2026-12-24 on a clean clone (`.ci/run`, `signoff run signoff/bugtick.toml`) of the commit that added keepers to the multiplexer's THERM register.

| Corner | Rate | wake_us (cycles) | lock_error_pct | at the ramps | step_error_max_pct | power_uw | PWM before the first frame | tap 0 / tap 8 slope (V/ns) |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 4.70 (57.8) | 0.077 | 0.070 | 0.76 | 279.7 | 0.026 V | 0.230 / 0.230 |
| ss_cold | fast | 4.38 (53.8) | 0.054 | 0.120 | 0.75 | 150.6 | 0.030 V | 0.232 / 0.233 |
| ss_hot | fast | 4.70 (57.8) | 0.068 | -0.087 | 0.93 | 159.7 | 0.029 V | 0.277 / 0.268 |
| ff_cold | fast | 5.03 (61.8) | 0.083 | 0.101 | 0.39 | 477.6 | 0.023 V | 0.302 / 0.303 |
| ff_hot | fast | 5.03 (61.8) | 0.054 | -0.090 | 0.64 | 472.5 | 0.032 V | 0.287 / 0.289 |
| tt | slow | 9.93 (61.0) | 0.071 | 0.056 | 0.98 | 269.3 | 0.026 V | 0.117 / 0.119 |
| ss_cold | slow | 9.28 (57.0) | -0.038 | 0.057 | 0.62 | 147.1 | 0.030 V | 0.075 / 0.074 |
| ss_hot | slow | 8.96 (55.0) | 0.063 | -0.087 | 0.57 | 153.0 | 0.029 V | 0.140 / 0.131 |
| ff_cold | slow | 9.61 (59.0) | 0.138 | 0.142 | 0.47 | 461.9 | 0.023 V | 0.160 / 0.160 |
| ff_hot | slow | 9.61 (59.0) | 0.031 | -0.128 | 0.86 | 453.0 | 0.032 V | 0.146 / 0.147 |

wake_us runs from PD falling to LOCK, or to the last cycle outside 0.25 % of T after it. lock_error_pct is the worst cycle from LOCK to the end of the run (27 cycles), timed from ph0 to ph8 at half the supply, where U8 locks the line and the mux reads it, and the next column gives the same at the P/N crossings of tap 0 and tap 8. step_error_max_pct is the worst of the eleven steps between the twelve frames in % of T/8, and power_uw the supply power while the frames run. The power row is judged at tt only, where it is over the limit because the delay cells' nodes carry about 230 fF each.

With the samplers' offset compensated, the locked delay sits a few tens of picoseconds long at every corner (median 23 to 35 ps after LOCK at the ff corners and tt) instead of about 100 ps short. In the CI run before the multiplexer's keepers, one cycle at ff_hot, slow rate, came out 0.331 % long at the wrap from code 7 to code 0 and set both lock_slow and that run's wake time, 12.89 us (`doc/failures/wake-wrap-glitch.md`); with the keepers that run gave 0.031 % and 9.61 us, and the worst corner at the fast rate moved from 0.158 % to 0.083 % (ff_cold). Before these changes the same CI figures were -0.114 % (tt) to -0.159 % (ff_hot) at the fast rate and -0.065 % to -0.093 % at the slow rate, with 4.70 us and 9.93 us at tt.

The whole-circuit bench resolves a detector decision only as finely as its time step allows. The edge bench, run once at tt without mismatch under the wake deck's settings (KLU, reltol 1.5e-3, a 250 ps step limit) instead of its own (a 10 ps limit), moved the flip point by about 20 ps in both chop states, from 59.8 ps to 79.8 ps (schematic, `signoff sim` with a copy of the edge deck that carries the wake deck's options, 2026-12-23). Every U8 decision in the wake bench therefore carries about 20 ps of numerical error, against a lock limit of 203 ps at the fast rate. The first comparator, which compared two ramps, had moved by up to 110 ps under the same settings.

The multiplexer captures THERM at the rising edge of ph4 in one true-single-phase-clock flip-flop a bit, whose output stage floats while its clock is low. Without a keeper, at ff_hot and the slow rate a held bit drifted from its rail over that half period, and when THERM fell the second stage's charge sharing lifted it to about 0.7 V, so the seven select inverters drew crossing current from VDDA while the edge ran through U1 to U4; at the wrap from code 7 to code 0 that cycle came out 539 ps long in the wake bench (doc/failures/wake-wrap-glitch.md). Each bit now has a weak keeper (L 1 um) from its restored output back to the output stage. The mux bench runs the multiplexer alone at the slow rate with every bit falling and rising together and prints the largest distance of a held bit from its rail (own row mux_register_hold, at most 0.2 V): 5.7 to 10.5 mV over the five corners with the keepers, and 648 mV at ff_hot without them, the planted fault `tests/faults/mux_register_keeper.patch` (schematic, `signoff sim signoff/bugtick.toml mux`, 2026-12-24).

![Wake and lock at tt, fast rate](doc/wake_lock_tt.png)

The plot shows the total delay error of each cycle and the coarse code from the tt, fast-rate run above (schematic). It is generated by `doc/plots/wake_lock.py` (`make plots WAKE_RAW=...`) from the raw file of the CI run of 2026-12-24.

The taps bench runs the array and multiplexer at coarse code 49 with F at mid-scale (the code that the controller locks to at tt, fast rate) and steps THERM as the sequencer's back-to-back frames do, one code a cycle, so that it reads all eight codes in ten cycles from rest. Interval 8 runs from the read of code 7 to the read of code 0, with the fixed code's total delay from ph0 to ph8 standing in for the period, as the loop would set it. At tt without mismatch (schematic, `signoff sim signoff/bugtick.toml taps --corner tt --samples 0`, 2026-12-24) the intervals through the multiplexer came out 99.3 % to 101.5 % of a tap, with the fixed code 0.54 % of T long. Over 30 mismatch samples at tt their sigma was 2.22 % to 2.83 % of a tap in CI (2.23 % to 2.78 % in a run of its own before the THERM register's keepers below). A read carries the multiplexer's history: in a trial order of the codes, code 0 read after the same sequence of codes came out 76 ps later when it was first selected in cycle 10 than in cycle 6; the likely cause, not yet measured, is the legs' inner nodes, which float while a leg is not selected (`signoff/pending`, mux_history).

### Edge detector

Each unit's detector is a StrongARM sampler clocked straight by the unit's own phase. It samples a sharp phase through a chopper, which swaps the sampled phase and its complement at the sampler's inputs on alternate cycles. A toggle on the falling edge of the phase sets the chop state, and the same state steers the sampler's decision into its output latch while the sampler is in reset, so EDGE changes only when the corrected decision does and holds for a whole period. An enable in series with the sampler's tail stops the statistics units (STAT low), and U4 from LOCK until the next wake, without a gate in any sampler's clock path, and the same enable holds the unit's chop toggle through a NAND on the toggle's clock. An enable that changes while its unit's phase is high is the exception. Falling, it clocks the chop toggle, so a stopped unit's EDGE can show the inverse of its last decision. Rising, it starts a decision at once. Discard the first decision after STAT rises, and read no EDGE of a stopped unit (EDGE[4] after LOCK). U8 samples ph0 one period later, so EDGE[8] high means that the line is late; U4 samples ph0 through a local inverter, so EDGE[4] high means that tap 4 rose after ph0 fell.

The sampler decides some time after its clock crosses mid-supply, so on its own it reads a phase that rose up to about 60 ps after its clock as early (59 ps at tt and 104 ps at ss_hot, nominal), and U8 would lock the line that much short of T, all of it in interval 8. The chopper therefore takes the sampled phase through two inverters before its swap, the first with a long nfet (L 0.65 um), which delay the sampled crossing by about as much as the sampler's late decision and track it over the corners. Every phase carries two loads of that inverter: ph0 carries U8's chopper and the local inverter for U4, which is built the same way, and every other phase carries two dummies (`bugtick_smpload`).

The edge bench (`benches/edge.sp`) makes the two phases with two delay cells and tap buffers loaded as in the array, and searches the skew between them at which the decision flips, to 2 ps in each chop state, with a 10 ps step limit. A search read that is still unresolved at the end of its run is metastable, and the flip is taken at its skew. The offset is the time from the clocking phase's 50 % crossing to the sampled phase's at the flip, so a positive offset shortens the locked total delay. The figures below come from the schematic: the nominal corners from `signoff sim signoff/bugtick.toml edge --corner C --samples 0` (2026-12-24, before the chop toggle took its NAND, which moved the tt offset by about 1 ps), and the 30 samples from the CI run of 2026-12-24. A 30-sample run before the NAND gave 9.12 ps and 12.7 ps.

| Corner | Samples | Chopped offset | Before chopping | Decision 100 ps from the flip |
|---|---|---|---|---|
| tt | 30 with mismatch | sigma 8.15 ps | sigma 12.5 ps | |
| tt | nominal | -12.6 ps | -11.6 ps | 672 ps |
| ss_cold | nominal | 20.1 ps | 20.1 ps | 1112 ps |
| ss_hot | nominal | 11.1 ps | 15.2 ps | 1162 ps |
| ff_cold | nominal | -17.7 ps | -17.7 ps | 415 ps |
| ff_hot | nominal | -17.5 ps | -16.5 ps | 463 ps |

Before the delay on the sampled phase, the same bench gave 7.48 ps and 10.4 ps sigma over 30 samples at tt (CI run of 2026-12-24), and a nominal chopped offset of 58.8 ps at tt, 88.6 ps at ss_cold, 104.3 ps at ss_hot, 36.8 ps at ff_cold and 54.4 ps at ff_hot. The delay adds about 1 to 2 ps of sigma and leaves at most 20.1 ps of systematic offset at any corner, within the 25 ps of the lock budget. EDGE read a quarter and three quarters of a period after a decision agreed in both chop states at every corner.

### Line model

`model/bugtick_line.sv` is a real-number model of the line for the chip's simulations. Each cell's delay is affine in its codes, `d = intercept + coarse_step x COARSE + fine_step x FINE + vernier_unit x VERN[k]`, with its own four parameters at each rate. Tap k is the running sum of the cells, U8 reads the sign of the total delay against T, U4 the sign of tap 4 against the falling edge of tap 0, and each adds an offset that alternates with the chop state and a residual that does not. The model bench (`signoff sim signoff/bugtick.toml model`) simulates one delay cell, driven and loaded as in the range bench, at five codes of each rate and the vernier unit, fits the four parameters of each rate by least squares, and wakes the fitted model with the RTL logic in Icarus.

| Corner | Fit error, fast / slow (% of a tap) | Model wake, fast / slow (us) | Wake bench, fast / slow (us) | Difference, fast / slow |
|---|---|---|---|---|
| tt | 3.97 / 0.97 | 4.48 / 9.65 | 4.70 / 9.93 | -4.8 % / -2.9 % |

The model figures come from the model bench on the schematic at tt (`signoff sim signoff/bugtick.toml model --corner tt`, 2026-12-24, with the two-cycle controller), and the wake bench figures from the whole-circuit table above, a separate run. This comparison is therefore not the locked row model_wake, which needs the model fitted and run inside the wake bench's own runs and stays pending. CI runs the model bench at all five corners. The fit error is the largest difference between the affine fit and a simulated point, in % of T/8. With the first controller it was largest at the fast rate at ss_cold (8.66 %), where the cell's delay bends at low coarse codes, and no row holds it yet.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V. VDDA is internal, behind the power-down header. |
| CLK | in | Counter clock, 12.288 MHz or 6.144 MHz, duty cycle 40 % to 60 %. |
| SLOW | in | High selects the 6.144 MHz range. Change it only while PD is high. |
| PD | in | High powers the line and its logic down. LOCK falls at once. Hold PD high while VDD comes up. The logic is reset only by PD, so a line powered up with PD low can hold LOCK high without ever locking. |
| STAT | in | High clocks the statistics detectors U0 to U3 and U5 to U7. |
| START | in | Frame start, one CLK cycle. The pulse rises at ph0 of the next cycle. |
| MATCH | in | One CLK cycle, one or more cycles after START. The pulse falls in the cycle after it. |
| CODE[2:0] | in | The pulse falls at phase CODE. Hold it from START to MATCH. |
| REF | in | Asynchronous reference for the statistics detectors. Tie it low when unused. |
| PWM | out | The pulse, cycles from START to MATCH times T plus CODE times T/8. Low while LOCK is low. |
| LOCK | out | High once the line is locked. The lock rows hold at a steady supply and temperature. After LOCK the coarse code is frozen and the fine code F (eight times FINE plus the vernier units that are on) moves by one unit at most every four cycles. A supply or temperature step therefore takes the line out of 0.25 % of T until F has followed it, and a change beyond the tracking range leaves it out. LOCK stays high until the next wake in either case, so raise PD to lock the line again after such a change. |
| EDGE[8:0] | out | Detector decisions, one per unit, each valid for a whole period after its phase rises. The first decision after STAT rises, and EDGE of a stopped unit, are not valid. |

## Design notes

The cells differ from the plan in a few places, each with a note under `doc/failures/`:

- The delay cell's nodes carry about 230 fF at lock, not 120 fF, because the tap wire (still the first circuit's 35 fF with its matching routes) and the fine bank's off state alone come to about 95 fF. The line therefore draws about 25 uW a cell at tt, and the whole circuit drew 283 uW in its wake run at tt, over the 200 uW limit (power_analog stays pending).
- The sampler's nominal offset is compensated by a delay of two inverters on the sampled phase inside the chopper, which leaves -17.7 to 20.1 ps over the corners (edge bench, nominal, schematic).
- The fine units keep about 0.74 of their step when off, and R (a coarse step in fine units) is about 5.5, not 8. The fine bank therefore spans about 11 coarse steps.
- The controller runs its coarse searches with F at 224, 32 units below mid-scale, so the fine search ends near the middle of its range.
- The controller's intercepts are 41 codes at the fast rate and 100 at the slow rate, from the range bench at tt.
- Once locked, the controller reads a pair of U8's decisions every four cycles while pairs agree and every sixteen after a split, and the clock of its search and tracking registers is gated (the kit's integrated clock gate in the flow) so that it runs only in the two cycles of a read. U4's sampler is stopped from LOCK until the next wake. The flow's power row assumes the sixteen-cycle rate, since a locked line whose decisions dither splits its pairs; at the four-cycle rate the same routed netlist draws 67.5 uW (the flow's own figure `power_four_cycle_uw`).
- The wake reset block gates its clock with NOR(CLK, PD) rather than a plain AND, so PD falling while CLK is high makes no extra edge.

The transistor-level leaf cells that are made by a script (delay cell, terminator, code driver, sampler, chopper, sampled-phase dummy and multiplexer) are written by `cells/gen/*.py` into `cells/*.sch` (`make sheets`). Each device carries the reason for its size, port nets are labelled, and every inner net is drawn as wires from each terminal to a named bus of that net below the devices.

The review of the plan and the test that covers each finding are in `doc/design_review.rst`.

## CI time

CI builds the netlists and the logic, runs the tests, and runs `signoff run` with `-j` set to the number of cores. The locked limits list the slow-rate wake row first, so that the longest runs start first. The CPU time of one run of each bench was measured on this machine's 8 cores while other runs shared them.

| Bench | What one run does | Runs in CI | CPU a run |
|---|---|---|---|
| range | one delay cell, both rates, five codes each | 5 | about 25 s |
| model | one delay cell at twelve points, the fit, and two model wakes in Icarus | 5 | about 45 s |
| edge | two delay cells, tap buffers, one unit's chopper and sampler; both chop states searched to 2 ps and four hold reads | 35, and 5 more for the planted steering fault | about 55 s alone, 70 to 85 s in CI |
| taps | array and multiplexer for ten cycles, eight codes read | 35 | about 1.7 min alone, about 2 min with six other runs |
| mux | multiplexer and flip-flop alone for seven slow-rate cycles | 5, and 5 more for the planted keeper fault | about 8 s |
| powerup | header and flip-flop through power-up, twice | 5 | about 20 s |
| leakage | whole circuit in power-down for 3 us | 1 | about 35 s |
| logic | Icarus reset, lock and sequencer tests | 1, and 1 more for the planted sequencer fault | about 10 s |
| flow | controller through the OpenROAD flow | 1 | about 4 min |
| wake | whole circuit from PD to 27 cycles after LOCK | 10 | about 20 to 25 min fast, 35 to 40 min slow, in CI |

The wake bench sets the CI time. Its frames start at the first cycle after LOCK, and the run ends 27 cycles after LOCK, so at tt it simulates 7.10 us at the fast rate and 14.53 us at the slow rate (8.32 and 16.48 us with the frames at cycle 75). The wake bench runs with reltol 1.5e-3, which is about 1.25 times faster than the default and moved the tap 0 and tap 8 crossings by at most 9 ps over the first 1.5 us at tt. Device bypass was tried and rejected, because it changed the waveforms grossly, and reltol 1.5e-3 on the taps bench was slower (268 against 230 CPU seconds at tt, on the bench's earlier 21 cycles) and moved its intervals by up to 1.8 % of a tap. The taps bench keeps its 250 ps step limit: at 500 ps its intervals at tt moved by up to 1.6 % of a tap and at 1 ns by up to 7.8 %. The specification's aim of 30 minutes is not met.

The CI run of 2026-12-24 on a clean clone of the commit that added the multiplexer's keepers, with an empty HOME and no other work on the machine, took 58.0 minutes of wall time and 432 CPU minutes of user time (434.6 with system time) of `.ci/run`, within the plan's 440 CPU minutes and 80 minutes, and ended SIGNOFF OPEN; the longest single run, the wake at ff_cold, slow rate, took 41.4 minutes from the writing of its deck to that of its measurement, read from the files' times in the clean clone, under the plan's 45. The taps bench's ten cycles in place of twenty-one brought it down from the run before, of the commit that merged the gated tracking controller, which took 66.4 minutes and 507 CPU minutes (67.3 and 513 in the run of the commit after it). The CPU times of single runs above were read from the processes while CI ran, with every core busy, which makes a run slower than it is alone. The CI run of 2026-12-25 on a clean clone of the commit that stated in this README when EDGE is not valid, with the same circuits and benches and the same figures, took 73.2 minutes of wall time and 554.6 CPU minutes of user time, over the plan's 440 CPU minutes, and its longest run, the wake at ff_cold, slow rate, took 54.3 minutes, over the plan's 45. Both figures are about 1.3 times those of the run of 2026-12-24, and the overrun stands in `signoff/pending`. With the frames at cycle 75 and before the samplers' compensation, CI took 55.2 minutes and 419 CPU minutes, and with the first detector and three-cycle search steps 79.5, 117 and 122 minutes (528 to 679 CPU minutes).

## Tools

The project needs the `signoff` command, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Python 3 with NumPy and pytest, and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).

## Use

Run the wake bench at the typical corner:

```
make wake
```

Run the tests:

```
make test
```

Run the wake bench at tt over three mismatch draws (outside CI, about 60 CPU minutes), whose figures are recorded in `doc/crossings.md`:

```
make wake-mismatch
```

CI (`.ci/run`) builds the netlists and the logic from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
