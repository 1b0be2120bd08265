Design review
=============

The plan of bugtick was reviewed three times before design work, by reviewers who had no part in it and got only the specification and the plan. They worked concrete cases by hand calculation, with corner factors from the sky130_fd_sc_hd Liberty tables, and ran no circuit simulation. The second and third reviews also used a short characterization of one weak inverter and one MOS capacitor bit at the five corners, and a short script of the search sequences. Each finding is kept below with its failing case, the fix that the design carries, and the test or run that covers it. A covering test marked *to come* is not built yet and stands in ``signoff/pending``. No limit of the specification was eased.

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
