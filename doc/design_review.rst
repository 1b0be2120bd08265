Design review
=============

The plan of bugtick was reviewed three times before design work, by reviewers who had no part in it and got only the specification and the plan. They worked concrete cases by hand calculation, with corner factors from the sky130_fd_sc_hd Liberty tables, and ran no circuit simulation. The second and third reviews also used a short characterization of one weak inverter and one MOS capacitor bit at the five corners, and a short script of the search sequences. The first circuit, every block as first-cut transistors with the controller in co-simulation, was then read as a reviewer reads it and measured: a power breakdown by supply branch at tt, the kit's mismatch coefficients against the device sizes, the edge bench at two step limits, and the simulator's cost on the whole circuit (R22 to R30). The plan revised for those findings was reviewed once more by hand and with about 25 short runs of a stand-in chain of eleven pseudo-differential cells (R31 to R35), and two measurements that checked its fixes rejected a current-starved cell and a line without coupling (R33, R36). Each finding is kept below with its failing case, the fix that the design carries, and the test or run that covers it. A covering test marked *to come* is not built yet and stands in ``signoff/pending``. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The chop state toggled on the falling edge of the phase while the latch still held the decision, so EDGE, the XOR of the two, read inverted for half of each cycle. The loop parked about 13 % short at tt, and the first coarse decision was inverted at ff_hot.
     - high
     - EDGE is the decision XORed with a copy of the chop state taken on the rising edge of the phase, so it holds for a whole period. The controller reads a decision on the third CLK edge after a code change, through one flop.
     - Edge bench, row ``edge_hold`` (EDGE read at a quarter and three quarters of the period), present. Wake bench rows ``lock_fast`` and ``lock_slow`` at all five corners, present.
   * - R2
     - The range bank added load but no span, so with six coarse bits the slow rate locked at neither ss_cold nor ff_hot, and four fine bits could not cover a coarse step.
     - high
     - Seven coarse bits, a range bank for the slow rate, a fixed load that counts every off state, saturating codes, and a fine bank of unit capacitors with a vernier unit added one cell at a time.
     - Range bench at all five corners and both rates, rows ``range_*``, present. Wake bench at ss_cold and ff_hot, slow rate, rows ``wake_slow`` and ``lock_slow``, present.
   * - R3
     - A carry that re-centred the fine code moved the locked delay by 0.84 % of T, and about 11 mV of supply drift could force it in service.
     - high
     - Replaced by the fix of R13 and R18: the coarse code is frozen at LOCK and never carries.
     - As R13.
   * - R4
     - Tap 0 carried the REF pairs of U4 and U8 and their wires, and U0 was driven by the sharp edge of the input stage. With slopes differing by 1.1 to 1.3 times, the lock point moved by 44 to 200 ps against a 30 ps allowance.
     - medium
     - A lead delay cell ahead of U0 (its tap loaded like every other), two dummy REF pairs in every unit, and the same wire load on every tap node.
     - Wake bench prints the slopes of tap 0 and tap 8 at their crossings at every corner and rate, present (within 7 % of each other, at ss_hot slow). An edge bench variant with tap 0 and tap 8 loaded as in the array, to come.
   * - R5
     - The power budget counted 16 line nodes instead of 20, which put the total at 201 to 206 uW.
     - medium
     - Nodes of about 120 fF, a terminator without banks, the statistics detectors clocked only while STAT is high, the search logic gated after lock.
     - Row ``power_analog`` from the wake bench, present (not met). Row ``power_logic`` from the controller's routed netlist, present. Goal ``total_power_uw``, present (not met).
   * - R6
     - The benches as planned came to about 275 CPU minutes, far over the specification's aim for CI.
     - medium
     - The wake bench stops after the frames, the model's transistor run stops at lock, and the README records each bench's CPU time.
     - CI wall time and bench CPU times in the README, present.
   * - R7
     - The NAND latch of the flip-flop powers up in a state set by mismatch, so PWM could stay high through the whole wake.
     - medium
     - Replaced by the fix of R14 (CLR).
     - As R14.
   * - R8
     - With the final error inside the offset band, every chopped pair disagrees, no reversal happens, and LOCK never rises.
     - medium
     - LOCK also rises at the first split pair.
     - Icarus lock test with a 25 ps offset band around a behavioural line, present. The same case around the real-number model, to come.
   * - R9
     - With the CLK duty cycle unbounded, the window search missed at 45/55 duty at the slow rate, and code 4 lost setup margin above 62 %.
     - low
     - A CLK duty cycle of 40 % to 60 % is an input requirement, and the window search is sized from the U4 result.
     - Icarus lock test at 40 % and 60 % duty, present. Crossing run on transistors at both duties, to come.
   * - R10
     - At 1.62 V and 1.98 V the kit shows temperature inversion, so the corner named slowest may not be.
     - low
     - No corner is assumed slowest. Both ss and both ff corners run in CI.
     - Range bench at all five corners, present.
   * - R11
     - The coarse search from mid-scale leaves U4's capture at ss, fast rate, where the line at mid-scale is about 2.5 T long, so the search climbed to the top code.
     - high
     - The coarse search starts at code 1 and climbs a fixed probe list (R17).
     - Icarus lock test with the corner factor at 0.62 and 1.7, both rates, present. Wake bench at ss_cold and ss_hot, fast rate, present.
   * - R12
     - At ff, 1.98 V, slow rate, the fixed load, range bank and coarse span added to 3.18 C against 3.23 C to 3.87 C needed. A MOS capacitor switched through its own source and drain keeps 14 to 19 fF of 80 fF when off, so a coarse bank wide enough for the slow rate overloaded the fast rate at ss.
     - high
     - Coarse and range bits are switched onto the node through transmission gates. The minimum load is at most 0.5 C with every off state counted, the range bank about 0.55 C and the coarse span about 2.4 C.
     - Range bench, every corner and both rates, rows ``range_*`` (at least 5 % of the coarse range spare at each end), present. Wake bench at ff_cold and ff_hot, slow rate, present.
   * - R13
     - A carry after lock at ss moves the delay by up to 224 ps against the 203 ps limit while LOCK stays high, and the wake bench never carries.
     - high
     - The coarse code is frozen at LOCK and never carries. F has 9 bits and spans about eight coarse steps, and the window search runs with F at mid-scale, so tracking covers at least 2 % of T each way.
     - Range bench rows ``track_*``, present. Icarus lock test with drift up to the tracking range, F saturating with LOCK held, present.
   * - R14
     - PD falls and releases the PWM clamp while VDDA ramps, the latch powers up in a state set by mismatch, and PWM can be high for hundreds of nanoseconds before any reset reaches it.
     - medium
     - CLR, high whenever LOCK is low, holds the latch reset and PWM low.
     - Powerup bench with the latch leaning each way at every corner, row ``pwm_quiet_powerup``, present. Wake bench rows ``pwm_quiet_fast`` and ``pwm_quiet_slow`` at all five corners, present.
   * - R15
     - A code 4 frame holds RST_Q high until half a period into the next cycle, and a code 0 frame two cycles later raises it again at the next rising edge, so no CLK edge is safe for THERM to change.
     - medium
     - The multiplexer captures THERM in its own latch at the rising edge of ph4.
     - Wake bench frames 7 to 0, 4 to 0 and 0 to 7 back to back, each step error printed, rows ``function_typical`` and ``function_corners``, present. Icarus sequencer test with every pair of consecutive codes, present.
   * - R16
     - The controller kept clocking in power-down with CLK running, drawing microamps against the 0.5 uA limit, and no row saw it.
     - medium
     - Replaced by the fix of R19.
     - As R19.
   * - R17
     - At 60 % duty and k = 0.695, doubling the coarse code jumps from a probe that reads early at 1.19 T to code 127 at 2.02 T, where U4 reads early again, so the line locks at 2 T with LOCK high.
     - high
     - A fixed probe list for each rate, each probe raising the code plus the line's intercept by at most 1.5 times, then a binary search between the last two probes.
     - Icarus lock test at 60 % duty with k = 0.695, 0.70 and 0.745, both rates, present. Wake bench at the ff corners, present. The same case around the real-number model, to come.
   * - R18
     - A fine unit is the on-minus-off step of a source-drain-switched capacitor and a coarse bit a capacitor behind a transmission gate, so their ratio spreads by about 5 % over corners and a carry errs by about 120 ps at ss.
     - high
     - No carry after lock (R13).
     - As R13.
   * - R19
     - About 50 flops and 200 gates clocked at 12.288 MHz on VDD draw 0.6 to 0.8 uA at ff, 1.98 V, 85 C, over the power-down limit before the analog share.
     - medium
     - The controller and sequencer sit on VDDA behind the header and keep no state through power-down. Only a small wake reset block stays on VDD, its clock gated by PD.
     - Leakage bench with CLK running, present. Icarus reset test (no output changes while PD is high), present. Flow power report of the wake reset block (printed as ``wake_leakage_ua``), present.
   * - R20
     - The minimum load left out the off state of the fine bank, so the spare at ss_hot, fast rate, fell to 3.6 % of the coarse range.
     - low
     - The minimum load of 0.5 C counts every off state.
     - Range bench rows ``range_low_fast`` and ``range_low_slow`` at the ss corners, present.
   * - R21
     - The transmission gates add 320 MOSFETs and the wake bench simulates about 134 cycles, so the whole run is about 400 CPU minutes.
     - low
     - The budget was recounted, and the README records where the time goes.
     - CI wall time and bench CPU times in the README, present.
   * - R22
     - Tracking holds F on a split pair, so with the unchopped offset Vos and the chopped residual r the loop rests anywhere in the band abs(e + r) < abs(Vos). Three mismatch seeds of the first circuit at tt locked at -0.26 %, -0.75 % and +0.67 % of T, with U8's decisions alternating every cycle.
     - high
     - The lock budget counts the band. At the end of the fine search the controller finds where pairs turn both late and both early and sets F midway, so the lock at wake carries only the residual. The offset before chopping is budgeted at 35 ps sigma and the residual at 20 ps.
     - Edge bench rows ``edge_offset`` and ``edge_offset_unchopped`` (30 samples), present. Centring in the controller and its Icarus case with the band and residual at 3 sigma, to come. Wake at tt with three mismatch seeds outside CI, recorded for the first circuit only.
   * - R23
     - The line drew 243 of the IP's 267 uW at tt. Each node carried about 244 fF and the cross-coupled pair added 21 % of short-circuit charge, so with the controller's 84 uW the IP drew 356 uW against 200.
     - high
     - The IP's power is one figure (the goal ``total_power_uw``), the fixed load is cut to about 80 fF by the folded array's short matching wire and a smaller fine-bank off state, and the controller's search registers are clock-gated after LOCK.
     - Rows ``power_analog`` and ``power_logic`` and the goal ``total_power_uw``, present and unmet. Split-supply power breakdown by block, to come.
   * - R24
     - The delay inverters' thresholds spread 6.4 mV (nfet) and 10.4 mV (pfet), and the tap buffer's trip point 5.2 mV, which explains intervals of 1.9 % to 2.8 % of a tap.
     - high
     - Long channels at minimum width, a tap buffer that times the crossing of the P and N ramps, and a mismatch budget per block (delay cell 1.0, tap buffer 0.5, mux leg 0.3 % of a tap) from a short Monte Carlo run of each block.
     - Taps bench rows ``tap_interval_*`` (30 samples), present and unmet. Per-block Monte Carlo runs as make targets, to come.
   * - R25
     - The comparator sampled 2 to 4 ns after the crossing, where its nfet N pair was off, so it compared the P ramps alone and the P-to-N skew entered the figure unchopped. The swap switches were barely on, and 5 of 30 samples whose brackets saturated printed no value.
     - high
     - Every tap is timed at the crossing of its P and N ramps. The comparator is clocked where both pairs conduct, the swap switches are fully on at the ramps' common mode, and a saturated sample is printed at its widened bracket.
     - Edge bench, 30 samples, with every sample printed, to come with the revised detector.
   * - R26
     - U4's REF pair was connected swapped, so tap 0 carried 15.75 fF of detector load against 13.9 fF on tap 8, and the slopes at ss_hot, slow rate, differed by 6.8 %, which put -244 ps into the lock.
     - medium
     - Equal detector load on every tap node in both polarities, and sampling near the crossing.
     - Wake bench prints the slopes of tap 0 and tap 8 at every corner and rate, present. Rows ``lock_fast`` and ``lock_slow``, present.
   * - R27
     - The wake deck's 250 ps step limit moved the two chop states' flip points by about 24 ps in the edge bench, a numerical dead band in every U8 decision.
     - medium
     - The wake deck keeps its settings, and the README states the decision resolution of the whole-circuit bench, measured by the edge bench under the wake deck's settings. A faster setting is kept only if it moves neither a crossing nor a flip point more than the present ones.
     - Edge bench under the wake deck's settings, recorded in the README, present (up to about 110 ps of numerical error a decision).
   * - R28
     - Only the tap nodes carried wire estimates, the edge bench loaded each phase with 3 fF against about 7 fF for a mux leg, the taps bench timed interval 8 at the tap buffers at an unlocked code, and the logic drove the mux and flip-flop straight from the bridge.
     - medium
     - Route estimates on every net longer than a cell, real cells as loads, interval 8 through the mux at a locked code, and every logic output through a code driver on VDDA.
     - Code drivers on VDDA in the whole circuit, present. Taps bench with interval 8 through the mux, present, at the tt locked code at every corner. Edge bench with real loads and the taps bench at each corner's own locked code, to come.
   * - R29
     - The last CI run took 112.6 of its 120 minutes, 486 CPU minutes of which were the ten wake runs, so the drawn array and the model could not be added.
     - high
     - Frames start at LOCK, a search step takes two cycles, the taps bench runs the fewest cycles that time eight intervals, and the model runs inside the wake bench's runs.
     - CI time and each bench's CPU time in the README, present. Wake bench frames from the first cycle after LOCK, present. The taps bench in ten cycles with the eight codes read through the mux, present.
   * - R30
     - A search step waited one cycle more than its decision needs, about 27 cycles (2.2 us at the fast rate) over a wake.
     - low
     - The state registers take the decision two cycles after the code changes and apply the next code there.
     - Icarus lock tests and the wake bench at every corner, present.
   * - R31
     - With a light coupling, tap 0 and tap 8 crossed at 0.769 V and 0.704 V at ss_cold, where the nfet pair's transconductance is 29 and 10 uS, so a comparator that weighs its pairs by common mode balanced about 200 ps off.
     - high
     - The TAP and REF pairs get separate tails of equal current, and the coupling keeps the first circuit's strength.
     - Taps bench without mismatch at every corner, with the largest systematic interval error as an own row and the crossing levels of tap 0 and tap 8 printed, to come. Rows ``lock_fast`` and ``lock_slow``, present.
   * - R32
     - The controller drew 84 uW, gating its search registers leaves about 46 uW against 25 budgeted, and the budget left out the coupling pair's gate load and the matching area, so the IP came to 228 to 247 uW.
     - high
     - Plain long-channel inverters at minimum width, a coupling of the first circuit's strength, a fixed load of about 80 fF, a controller that reads a pair every four cycles while pairs agree and every sixteen once one splits with its clock gated in between, and U4's detector stopped at LOCK. The budget is the limit itself, 200 uW.
     - Icarus lock tests of the read schedule, the gated registers and U4's enable, present. Rows ``power_analog`` and ``power_logic`` and the goal ``total_power_uw``, present (``power_analog`` and the goal unmet). Split-supply power breakdown, to come.
   * - R33
     - At minimum width a cell's matching follows the square root of its node capacitance, so the first cell scaled to a 168 fF node still gave 1.2 % to 1.7 % with the buffer and mux.
     - high
     - Long channels rather than width (a plain chain at L 1.15 um gave 0.81 % a stage). A current-starved cell was measured and rejected. If no sizing meets power and matching together after three attempts, the row that misses stays pending with its best figure.
     - Per-block Monte Carlo runs, to come. Taps bench rows ``tap_interval_*``, present and unmet.
   * - R34
     - EDGE, the latch XORed with the chop copy, pulsed to the wrong value at every phase edge, and with two-cycle steps the controller could sample the pulse near D = 0.8 T (U8) or 1.33 T (U4).
     - medium
     - The chop correction is applied at the latch's inputs while the comparator is in reset, so EDGE changes only when the corrected decision does.
     - Edge bench row ``edge_hold`` read across the phase edge in both chop states, present. Icarus lock tests at 40 % and 60 % duty, present.
   * - R35
     - The CPU recount is about 570 minutes, since a slow-rate extracted wake run alone is about 55 minutes and extraction must finish before the extracted benches start.
     - low
     - The budget is about 570 CPU minutes and 95 minutes of wall time, no single run over 60 minutes, and the detector's device count is kept down.
     - CI time and each bench's CPU time in the README, present.
   * - R36
     - Measured on an eleven-cell line of plain inverters, no coupling turned the input stage's sharp edges into about 8 ns of skew and intervals that alternated by about 40 %, and couplings at L 4 and 2 um left 9 % to 15 % and 3 % to 7 %. A pair at L 1 um held 0.6 % to 2.1 %.
     - high
     - The coupling stays at about the first circuit's strength with its short-circuit charge budgeted (about 18 %), the cell is not balanced by a wide pfet, and the systematic interval is an own row at 2 % of a tap.
     - Taps bench without mismatch at every corner with the systematic interval row, to come. Power breakdown by block, to come.
   * - R37
     - Three comparators that compared the slow ramps of two taps gave a chopped offset sigma of about 84 ps, 118.5 ps and 133.7 ps against 20 ps, because at the decision the ramps move by about 0.5 V/ns through swap switches that are barely on.
     - high
     - Each detector is a StrongARM sampler clocked straight by its own phase, sampling a sharp phase through the chopper: U8 samples ph0 one period later, U4 the complement of ph0, the statistics units the buffered REF. The ramp nodes lose the detector inputs and the dummy pairs.
     - Edge bench rows ``edge_offset`` and ``edge_offset_unchopped``, 30 samples at tt, the offset taken at the two phases' 50 % crossings, present. Wake bench lock rows at every corner, present. Wake at tt with three mismatch draws (``make wake-mismatch``), recorded in ``doc/crossings.md``, present.
   * - R38
     - The first circuit's tap buffer put 86 ps sigma between the P/N crossing and PH, about 1.2 % of a tap an interval from the buffers alone.
     - high
     - One phase a tap, timed at the crossing of the P and N ramps, shared by the mux and the detectors, with its share of an interval budgeted at 0.8 %.
     - Per-block Monte Carlo of the tap buffer, to come. Taps bench rows ``tap_interval_*``, present and unmet.
   * - R39
     - U4's and U8's samplers each loaded ph0, so ph0 ran late against the other phases and intervals 1 and 8 moved by the same amount with opposite signs.
     - medium
     - Every phase carries two loads of the chopper's input inverter: ph0 carries U8's chopper and U4's local inverter, built the same way, and ph1 to ph8 two dummies.
     - Systematic interval row at every corner, to come. Taps bench, present.
   * - R40
     - Within 2 ps of its flip point the sampler took up to about 11 ns to decide, and its output latch shifted the flip by about 7 ps towards its previous decision.
     - medium
     - The controller takes EDGE at least 0.4 of a period after the decision, and chopping cancels the latch's memory.
     - Edge bench prints the decision time of a read 100 ps from the flip, and takes a search read still unresolved at the end of its run as the flip, present. Icarus lock tests with EDGE unknown for 1 ns after each decision, which fail on any read of an unknown EDGE, present. The same on the logic bench around the model, to come.
   * - R41
     - CI took 79.5, 117 and 122 minutes for the same work, and the two ff slow-rate wake runs started about 45 minutes in and ended it.
     - high
     - The locked limits list the slow-rate wake row first, so its runs start first, and the budget is held in CPU minutes with the times recorded at each landing.
     - CI time and each bench's CPU time in the README, present: 58.0 minutes and 432 CPU minutes on a clean clone at the landing of the multiplexer's keepers.
   * - R42
     - Every unit is the same cell, so a high EDGE means that ph0 was high at the unit's clock, which is late for U8 but early for U4.
     - high
     - U4 samples the complement of ph0, so EDGE[4] keeps the sense of the first circuit.
     - Edge bench prints the sense of a decision, present. Wake bench at every corner, present.
   * - R43
     - Balancing every phase to what ph0 carried cost about 12.5 uW against 8 uW for all tap buffers.
     - high
     - U4 takes ph0 through a small local buffer, the sampler's input pair is minimum, the lead cell loses its banks, and the phase loads are counted in the power budget.
     - Row ``power_analog``, present and unmet. Lead cell without banks and split-supply power table, to come.
   * - R44
     - The sampler's systematic offset lengthens the locked total delay and lands in interval 8, about -0.46 % of a tap at tt.
     - medium
     - The offset is compensated to within 25 ps, and the systematic interval row is judged at the controller's locked code.
     - Edge bench prints the systematic offset at every corner (nominal runs), with the compensation (two inverters on the sampled phase in the chopper), present. Systematic interval row, to come.
   * - R45
     - A clock gate shared by every unit would sit in U8's clock path and add roughly 100 to 200 ps to the systematic offset.
     - medium
     - An enable in series with the sampler's tail (STAT for the statistics units, the complement of LOCK for U4, held on in U8), so the clock drives the sampler straight. The same enable stops the unit's chop toggle through a NAND on the toggle's clock.
     - Edge bench with the enable device present, present.
