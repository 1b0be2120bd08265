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

Every figure below comes from the schematic (xschem netlists with estimated wire loads), not from an extracted layout, and was printed by `signoff run signoff/bugtick.toml` in CI on 2026-12-22 unless the row names another run. No row has been simulated on a drawn layout yet. Rows that are not met, or not built yet, stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Corner | Source | State |
|---|---|---|---|---|---|
| range_low_fast, range_high_fast | at least 5 % of the coarse range spare | 9.5 % (ss_cold), 44.9 % (ff_cold) | worst of five | schematic | met |
| range_low_slow, range_high_slow | at least 5 % | 8.6 % (ss_hot), 14.5 % (ff_cold) | worst of five | schematic | met |
| track_down_fast, track_up_fast | at least 2 % of T | 4.74 %, 4.75 % | ff_cold | schematic | met |
| track_down_slow, track_up_slow | at least 2 % of T | 2.33 %, 2.33 % | ff_cold | schematic | met |
| edge_hold | 0 decisions | 0 | all five | schematic | met |
| edge_offset | sigma at most 20 ps | about 84 ps, 5 of 30 samples gave no value | tt, 30 samples | schematic | not met |
| leakage | at most 0.5 uA | 0.037 uA | ff_hot | schematic | met |
| pwm_quiet_powerup | within 0.2 V of ground | 0.033 V | ff_hot, worst of five | schematic | met |
| power_logic | at most 200 uW | 83.6 uW | tt, stated activities | routed netlist | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 7.95 ns, 0.31 ns | ss 100 C 1.60 V | routed netlist | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 9.40 ns, 0.13 ns | ff -40 C 1.95 V | routed netlist | met |
| flow_route, flow_antenna | 0 | 0, 0 | | routed netlist | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| wake, lock, function, power_analog | see the specification | see Whole circuit below | tt, fast rate, outside CI | schematic | pending |
| tap_interval_1 to 8 | sigma at most 1.5 % of a tap | 1.91 % to 2.78 % | tt, 30 samples | schematic | not met |
| model_wake, logic_bench | see the specification | | | | pending |

The power-down current of the whole IP is the leakage row plus the wake reset block's own leakage, which the flow's power report gives as 0.109 uA at ff, 100 C, 1.95 V, so 0.146 uA in all against 0.5 uA.

### Whole circuit

The whole circuit (about 2,250 MOSFETs with the controller and sequencer in d_cosim) runs in ngspice from the wake bench, `benches/wake.sp`. It was run once on the present cells at tt, fast rate (`signoff sim` with the wake bench at tt, schematic), outside CI:

| Figure | Limit | Value |
|---|---|---|
| wake_us (PD falling to LOCK, every later cycle within 0.25 %) | at most 10 us, stretch 6 us | 6.33 us (77.8 cycles) |
| lock_error_pct (worst cycle from LOCK to the end) | within 0.25 % | -0.13 % |
| step_error_max_pct (eight codes, the wrap 7 to 0, the pairs 4 to 0 and 0 to 7, back to back) | at most 5 % of a tap | 0.86 % |
| power_uw (locked, during the frames) | at most 200 uW | 273 uW |
| pwm_max_before_start_v | within 0.2 V | 0.026 V |
| slopes of tap 0 and tap 8 at their crossings | equal | 0.251 and 0.248 V/ns |

So the line wakes, locks and produces the eight fine steps at tt, but its power is over the limit, because the delay cells' nodes carry about 240 fF each. The slow-rate run and the other corners have not been run yet, and the bench is not declared in CI, because its ten runs would take about 11 CPU hours (see CI time). The wake rows stand in `signoff/pending` until then. An earlier run, before the delay cell's cross-coupling was restored, wrote a raw file with a wrong time axis and gave no figure (`doc/failures/wake-raw-time-axis.md`).

The taps bench on the present cells (`signoff sim` with the taps bench at tt, one run without mismatch) timed the eight phase intervals through the multiplexer at 96.1 % to 98.5 % of T/8 at coarse code 42 with F at mid-scale, where the unlocked line is about 3 % short of T. The intervals agree to within about 2.5 % of a tap before mismatch.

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

CI builds the netlists and the logic, runs the tests, and runs `signoff run` with `-j` set to the number of cores. The CPU time of one run of each bench was measured on this machine's 8 cores while other work shared them.

| Bench | What one run does | Runs in CI | CPU a run |
|---|---|---|---|
| range | one delay cell, both rates, five codes each | 5 | about 25 s |
| edge | one unit's detector, skew search in both chop states | 35, and 5 more for the planted fault | about 30 s |
| taps | array and multiplexer for 21 cycles | 30 | about 5 min |
| powerup | header and flip-flop through power-up, twice | 5 | about 20 s |
| leakage | whole circuit in power-down for 3 us | 1 | about 35 s |
| logic | Icarus reset, lock and sequencer tests | 1 | about 10 s |
| flow | controller through the OpenROAD flow | 1 | about 4 min |
| wake (not in CI yet) | whole circuit, 142 cycles at the fast rate | 10 | about 45 min fast, twice that slow |

The last CI run, on a clean clone of this tree, took 29.7 minutes of wall time and 176 CPU minutes. Most of it is the taps bench (30 samples of about 5 CPU minutes) and the edge bench. The wake bench is not declared yet: its ten runs (five corners at both rates) of roughly 45 to 90 CPU minutes each will add about 11 CPU hours, and its slow-rate runs alone take longer than the specification's aim of 30 minutes. The whole circuit's 2,250 MOSFETs at about 4 CPU minutes a simulated microsecond set that, not the number of runs.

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
