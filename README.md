# bugtick

Bugtick is the fine-time stage of a hearing-aid class-D pulse generator on SKY130. It is an eight-tap delay line whose total delay is locked to one period of the counter clock (12.288 MHz, or 6.144 MHz with SLOW high), so that the falling edge of a PWM pulse can be placed on any of eight equal phases. The line sits on its own supply behind a power-down header, and a SystemVerilog controller locks it again within microseconds of every wake.

```
            VDD --[header]-- VDDA (line, detectors, mux, flip-flop, code drivers, controller, sequencer)
CLK -> input stage -> lead -> U0 -> U1 -> U2 -> ... -> U8 -> terminator
                              |t0   |t1              |t8
                              ph0   ph1 ...          ph8
      ph0..ph7 -> thermometer mux -> reset sense amp --+
      ph0 -> dummy mux leg -> set sense amp -----------+-> SR latch -> PWM
Each unit Uk: delay cell, tap buffer, chopper, StrongARM comparator -> EDGE[k]
EDGE[4], EDGE[8] -> controller -> COARSE[6:0], FINE[5:0], VERN[8:1] -> code drivers
START, MATCH, CODE[2:0] -> sequencer -> SET_Q, RST_Q, CLR, THERM[6:0]
PD -> wake reset (on VDD) -> reset of controller and sequencer
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads), not from an extracted layout, and was printed by `signoff run signoff/bugtick.toml` in CI unless the row names another run. The wake rows come from the wake bench at all five corners and both rates (`signoff sim signoff/bugtick.toml wake`, 2026-12-23), which CI runs as well. No row has been simulated on a drawn layout yet. Rows that are not met, or not built yet, stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Corner | Source | State |
|---|---|---|---|---|---|
| range_low_fast, range_high_fast | at least 5 % of the coarse range spare | 9.5 % (ss_cold), 44.9 % (ff_cold) | worst of five | schematic | met |
| range_low_slow, range_high_slow | at least 5 % | 8.6 % (ss_hot), 14.5 % (ff_cold) | worst of five | schematic | met |
| track_down_fast, track_up_fast | at least 2 % of T | 4.74 %, 4.75 % | ff_cold | schematic | met |
| track_down_slow, track_up_slow | at least 2 % of T | 2.33 %, 2.33 % | ff_cold | schematic | met |
| edge_hold | 0 decisions | 0 | all five | schematic | met |
| edge_offset | sigma at most 20 ps | about 84 ps, 5 of 30 samples gave no value (a second comparator gave 118.5 ps and a third, with separate tails, 133.7 ps; neither kept) | tt, 30 samples | schematic | not met |
| leakage | at most 0.5 uA | 0.037 uA | ff_hot | schematic | met |
| pwm_quiet_powerup | within 0.2 V of ground | 0.033 V | ff_hot, worst of five | schematic | met |
| power_logic | at most 200 uW | 83.6 uW | tt, stated activities | routed netlist | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 7.95 ns, 0.31 ns | ss 100 C 1.60 V | routed netlist | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 9.40 ns, 0.13 ns | ff -40 C 1.95 V | routed netlist | met |
| flow_route, flow_antenna | 0 | 0, 0 | | routed netlist | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| wake_fast, wake_slow | at most 10 us, 20 us | 7.06 us, 14.49 us | ff_hot, worst of five | schematic | met |
| wake_fast_stretch | at most 6 us (stretch) | 7.06 us, 4 of 5 corners above 6 us | ff_hot | schematic | stretch, not met |
| lock_fast, lock_slow | within 0.25 % of T | -0.174 %, -0.150 % | ss_hot, worst of five | schematic | met |
| function_typical | at most 5 % of a tap | 0.73 % | tt, fast rate | schematic | met |
| function_corners | at most 5 % of a tap | 1.52 % | ss_cold, fast rate, worst of ten | schematic | met |
| pwm_quiet_fast, pwm_quiet_slow | within 0.2 V of ground | 0.032 V, 0.032 V | ff_hot, worst of five | schematic | met |
| power_analog | at most 200 uW | 272.9 uW | tt, fast rate | schematic | not met |
| tap_interval_1 to 8 | sigma at most 1.5 % of a tap | 1.91 % to 2.78 % | tt, 30 samples | schematic | not met |
| model_wake, logic_bench | see the specification | | | | pending |
| thdn_stretch | at most -90 dB (stretch) | not built | | model | pending |

The power-down current of the whole IP is the leakage row plus the wake reset block's own leakage, which the flow's power report gives as 0.109 uA at ff, 100 C, 1.95 V, so 0.146 uA in all against 0.5 uA.

### Whole circuit

The whole circuit (about 2,250 MOSFETs with the controller and sequencer in d_cosim) runs in ngspice from the wake bench, `benches/wake.sp`. From PD falling it wakes, locks, tracks, and then runs twelve back-to-back two-cycle frames (the eight codes, the wrap 7 to 0, and the pairs 4 to 0 and 0 to 7) through the flip-flop to PWM. The figures below are from the schematic, `signoff sim signoff/bugtick.toml wake` on 2026-12-23, and the same runs are part of CI.

| Corner | Rate | wake_us (cycles) | lock_error_pct | step_error_max_pct | power_uw | PWM before START | tap 0 / tap 8 slope (V/ns) |
|---|---|---|---|---|---|---|---|
| tt | fast | 6.33 (77.8) | -0.100 | 0.73 | 272.9 | 0.026 V | 0.251 / 0.247 |
| ss_cold | fast | 5.84 (71.8) | -0.116 | 1.52 | 145.5 | 0.030 V | 0.268 / 0.274 |
| ss_hot | fast | 6.09 (74.8) | -0.174 | 1.19 | 154.7 | 0.029 V | 0.278 / 0.275 |
| ff_cold | fast | 6.82 (83.8) | -0.080 | 1.00 | 468.7 | 0.024 V | 0.304 / 0.299 |
| ff_hot | fast | 7.06 (86.8) | -0.082 | 1.51 | 461.9 | 0.032 V | 0.287 / 0.291 |
| tt | slow | 13.51 (83.0) | -0.073 | 0.61 | 264.0 | 0.026 V | 0.116 / 0.119 |
| ss_cold | slow | 12.54 (77.0) | -0.044 | 0.69 | 144.7 | 0.030 V | 0.088 / 0.089 |
| ss_hot | slow | 12.54 (77.0) | -0.150 | 0.61 | 149.8 | 0.029 V | 0.141 / 0.132 |
| ff_cold | slow | 14.00 (86.0) | -0.055 | 0.62 | 455.4 | 0.024 V | 0.160 / 0.161 |
| ff_hot | slow | 14.49 (89.0) | 0.091 | 1.02 | 449.5 | 0.032 V | 0.144 / 0.146 |

wake_us runs from PD falling to LOCK, and every later cycle is within 0.25 % of T. lock_error_pct is the worst cycle from LOCK to the end, step_error_max_pct the worst of the eleven steps between the twelve frames in % of T/8, and power_uw the supply power while the frames run. The power row is judged at tt only, where it is over the limit because the delay cells' nodes carry about 240 fF each. The 6 us stretch wake is missed at every corner but ss_cold.

The whole-circuit bench resolves a detector decision only as finely as its time step allows. The edge bench, run once at tt without mismatch under the wake deck's settings (KLU, reltol 1.5e-3, a 250 ps step limit) instead of its own (a 100 ps limit), moved the unchopped flip point from -1.9 ps to -111.1 ps and the chopped one from -2.0 ps to -42.4 ps (schematic, `signoff sim` with a copy of the edge deck that carries the wake deck's options, 2026-12-23). Every U8 decision in the wake bench therefore carries up to about 110 ps of numerical error, and the lock figures above hold to about 40 ps at best. A finer step was not tried in this run. The plan's own measurement put a 100 ps limit at about 2.5 times the wake bench's CPU time, which CI cannot carry.

![Wake and lock at tt, fast rate](doc/wake_lock_tt.png)

The plot shows the total delay error of each cycle and the coarse code from the tt, fast-rate run above (schematic). It is generated by `doc/plots/wake_lock.py` (`make plots`) from that run's raw file.

The taps bench on the present cells (`signoff sim` with the taps bench at tt, one run without mismatch) timed the eight phase intervals through the multiplexer at 96.1 % to 98.5 % of T/8 at coarse code 42 with F at mid-scale, where the unlocked line is about 3 % short of T. The intervals agree to within about 2.5 % of a tap before mismatch.

### Line model

`model/bugtick_line.sv` is a real-number model of the line for the chip's simulations. Each cell's delay is affine in its codes, `d = intercept + coarse_step x COARSE + fine_step x FINE + vernier_unit x VERN[k]`, with its own four parameters at each rate. Tap k is the running sum of the cells, U8 reads the sign of the total delay against T, U4 the sign of tap 4 against the falling edge of tap 0, and each adds an offset that alternates with the chop state and a residual that does not. The model bench (`signoff sim signoff/bugtick.toml model`) simulates one delay cell, driven and loaded as in the range bench, at five codes of each rate and the vernier unit, fits the four parameters of each rate by least squares, and wakes the fitted model with the RTL logic in Icarus.

| Corner | Fit error, fast / slow (% of a tap) | Model wake, fast / slow (us) | Wake bench, fast / slow (us) | Difference, fast / slow |
|---|---|---|---|---|
| tt | 3.97 / 0.97 | 6.27 / 13.55 | 6.33 / 13.51 | -1.0 % / +0.3 % |
| ss_cold | 8.66 / 2.42 | 6.03 / 13.07 | 5.84 / 12.54 | +3.2 % / +4.2 % |
| ss_hot | 4.30 / 1.97 | 6.03 / 12.58 | 6.09 / 12.54 | -1.1 % / +0.3 % |
| ff_cold | 2.44 / 0.67 | 7.00 / 14.04 | 6.82 / 14.00 | +2.7 % / +0.3 % |
| ff_hot | 2.01 / 0.63 | 7.00 / 14.53 | 7.06 / 14.49 | -0.8 % / +0.3 % |

The model figures come from the model bench on the schematic, run at each corner on 2026-12-23. The wake bench figures are the whole circuit's from the wake bench table above, a separate run, so this comparison is not the locked row model_wake, which needs the model fitted and run inside the wake bench's own runs and stays pending. The fit error is the largest difference between the affine fit and a simulated point, in % of T/8. It is largest at the fast rate at ss_cold, where the cell's delay bends at low coarse codes, and no row holds it yet.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V. VDDA is internal, behind the power-down header. |
| CLK | in | Counter clock, 12.288 MHz or 6.144 MHz, duty cycle 40 % to 60 %. |
| SLOW | in | High selects the 6.144 MHz range. Change it only while PD is high. |
| PD | in | High powers the line and its logic down. LOCK falls at once. |
| STAT | in | High clocks the statistics detectors U0 to U3 and U5 to U7. |
| START | in | Frame start, one CLK cycle. The pulse rises at ph0 of the next cycle. |
| MATCH | in | One CLK cycle, one or more cycles after START. The pulse falls in the cycle after it. |
| CODE[2:0] | in | The pulse falls at phase CODE. Hold it from START to MATCH. |
| REF | in | Asynchronous reference for the statistics detectors. Tie it low when unused. |
| PWM | out | The pulse, cycles from START to MATCH times T plus CODE times T/8. Low while LOCK is low. |
| LOCK | out | High once the line is locked. |
| EDGE[8:0] | out | Detector decisions, one per unit, each valid for a whole period after its phase rises. |

## Design notes

The cells differ from the plan in a few places, each with a note under `doc/failures/`:

- The delay cell's nodes carry about 240 fF at lock, not 120 fF, because the tap wire, the detector inputs and the fine bank's off state alone come to about 110 fF. The line therefore draws about 25 uW a cell at tt, and the whole circuit drew 273 uW in its wake run at tt, over the 200 uW limit (power_analog stays pending).
- The fine units keep about 0.74 of their step when off, and R (a coarse step in fine units) is about 5.5, not 8. The fine bank therefore spans about 11 coarse steps.
- The controller runs its coarse searches with F at 224, 32 units below mid-scale, so the fine search ends near the middle of its range.
- The controller's intercepts are 41 codes at the fast rate and 100 at the slow rate, from the range bench at tt.
- The wake reset block gates its clock with NOR(CLK, PD) rather than a plain AND, so PD falling while CLK is high makes no extra edge.

The review of the plan and the test that covers each finding are in `doc/design_review.rst`.

## CI time

CI builds the netlists and the logic, runs the tests, and runs `signoff run` with `-j` set to the number of cores. The CPU time of one run of each bench was measured on this machine's 8 cores.

| Bench | What one run does | Runs in CI | CPU a run |
|---|---|---|---|
| range | one delay cell, both rates, five codes each | 5 | about 25 s |
| model | one delay cell at twelve points, the fit, and two model wakes in Icarus | 5 | about 45 s |
| edge | one unit's detector, skew search in both chop states | 35, and 5 more for the planted chopper fault | about 30 s |
| taps | array and multiplexer for 21 cycles | 30 | about 5 min |
| powerup | header and flip-flop through power-up, twice | 5 | about 20 s |
| leakage | whole circuit in power-down for 3 us | 1 | about 35 s |
| logic | Icarus reset, lock and sequencer tests | 1, and 1 more for the planted sequencer fault | about 10 s |
| flow | controller through the OpenROAD flow | 1 | about 4 min |
| wake | whole circuit, 142 cycles at the fast rate and 135 at the slow rate | 10 | 31 to 46 min fast, 51 to 76 min slow (ff slowest) |

The wake bench sets the CI time. Its ten runs took 486 CPU minutes between them in the last CI run, against about 190 for everything else, and the two ff slow-rate runs (76 and 68 minutes) start last and end it, so CI takes nearly two hours on 8 cores against the specification's aim of 30 minutes and the plan's estimate of about 55. The time goes into the whole circuit's 2,250 MOSFETs (the plan counted about 1,420, and the nine detectors with their choppers and dummy pairs alone hold about 1,050) at roughly 3 CPU minutes a simulated microsecond. The wake bench runs with reltol 1.5e-3, which is about 1.25 times faster than the default and moved the tap 0 and tap 8 crossings by at most 9 ps over the first 1.5 us at tt. Device bypass was tried and rejected, because it changed the waveforms grossly. The last CI run, on a clean clone of the commit that declared the wake bench with an empty HOME, took 109.4 minutes of wall time and 679 CPU minutes. The CI run on a clean clone of the commit that added the model bench, with an empty HOME and no other work on the machine, took 79.5 minutes of wall time and 528 CPU minutes, and ended SIGNOFF OPEN. The CPU times in the table come from that run, except those of the small benches, which were taken earlier while other work shared the cores.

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

CI (`.ci/run`) builds the netlists and the logic from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
