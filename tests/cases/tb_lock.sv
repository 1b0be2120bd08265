`timescale 1ns/1ps

// Wake and lock testbench around a behavioural line
module tb_lock;

    // Line and clock, overridden by plusargs
    real factor = 1.0;
    int  slow = 0;
    real duty = 0.5;
    real offset = 0.0;
    real drift = 0.0;
    int  hold_cycles = 200;
    int  wakes = 2;
    real pd_phase = 0.3;
    int  limit = 0;
    int  trace = 0;
    real sweep_to = 0.0;
    real sweep_step = 0.01;
    int  intercept = -1;
    int  c0_fast = 41;
    int  c0_slow = 100;
    int  seed = 1;
    int  need_split = 0;
    int  need_rates = 0;

    // Coarse step of the whole line at tt (eight cells of 122 ps) and the fine unit of one
    // cell (23 ps), as the range bench measured them at tt
    localparam real LSB = 8 * 0.122;
    localparam real UNIT = 0.023;

    // Input stage, lead cell and U0 take about two taps. A decision is posted this long
    // after its phase rises, and EDGE is unknown in between when the decision changes.
    localparam real DECIDE = 1.0;

    real period, high_time, lead;
    int  c0, c0_line;
    logic clk = 1'b0, pd;
    logic start = 1'b0, match = 1'b0;
    logic [2:0] code = 3'd0;
    logic edge4_line = 1'b0, edge8_line = 1'b0;
    wire  edge4 = edge4_line && !pd;
    wire  edge8 = edge8_line && !pd;
    wire [31:0] out;
    wire        enable4;

    bugtick_logic dut (
        .in({clk, pd, slow[0], start, match, code, edge4, edge8}),
        .out(out),
        .enable4(enable4)
    );

    wire [6:0] coarse = out[31:25];
    wire [5:0] fine = out[24:19];
    wire [8:1] vern = out[18:11];
    wire [6:0] therm = out[10:4];
    wire       set_q = out[3];
    wire       rst_q = out[2];
    wire       clr = out[1];
    wire       lock = out[0];
    wire [8:0] f_code = {fine, 3'b000} + 9'($countones(vern));

    int  failures = 0;
    int  edges = 0;
    int  launches = 0;
    int  fill_end = 0;
    int  rng = 1;
    real drift_now = 0.0;
    int  worst_cycles = 0;
    real worst_error = 0.0;
    real worst_reach = 100.0;
    int  lock_edge = -1;
    int  skipped = 0;
    int  probes [$];
    int  visited [$];

    // Decisions on the detector lines: the edge each came from, whether the line had
    // filled, and when the first decision on the present code was posted
    int  source4 = -1, source8 = -1;
    logic filled4 = 1'b0, filled8 = 1'b0;
    int  applied_edge = 0;
    logic first_posted4 = 1'b0, first_posted8 = 1'b0;
    real first_at4 = 0.0, first_at8 = 0.0;
    logic edge8_taken = 1'b0, edge8_before = 1'b0;
    int  read_edge = -10;
    int  read_source = -1;
    int  reads = 0;
    real read_margin = 1e9;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL %0t: %s", $realtime, message);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Turn on vernier units in the spread order U1 U5 U3 U7 U2 U6 U4 U8
    function automatic logic [8:1] spread(input int count);
        logic [8:1] units;
        units = {count > 7, count > 3, count > 5, count > 1, count > 6, count > 2, count > 4, count > 0};
        return units;
    endfunction

    // Total delay of taps 0 to 8 for a code
    function automatic real line_delay(input int coarse_code, input int f);
        return factor * ((c0_line + coarse_code) * LSB + f * UNIT) * (1.0 + drift_now);
    endfunction

    function automatic real wrap(input real value, input real span);
        return value - span * $floor(value / span);
    endfunction

    // U4 reads late while tap 0 is low at the midpoint of the line
    function automatic logic u4_late(input real delay);
        return wrap(delay / 2.0, period) > high_time;
    endfunction

    // U8 reads late while tap 8 trails tap 0 of the next period by less than T/2
    function automatic logic u8_late(input real delay);
        return wrap(delay - period, period) < period / 2.0;
    endfunction

    // Work out the probe list as the controller must
    task automatic plan_probes();
        int p = 1;
        probes.delete();
        probes.push_back(p);
        while (p < 127) begin
            p = ((p + c0) * 3) / 2 - c0;
            if (p > 127) p = 127;
            probes.push_back(p);
        end
    endtask

    // Post one decision at its phase plus DECIDE
    task automatic post(input int unit, input logic late, input int source, input logic filled,
                        input real phase_after);
        #(phase_after);

        // A stopped sampler keeps its last decision
        if (unit == 4 && enable4 !== 1'b1) return;

        if (unit == 4) begin
            if (edge4_line !== late) edge4_line = 1'bx;
            #(DECIDE);
            edge4_line = late;
            source4 = source;
            filled4 = filled;
            if (source == applied_edge) begin
                first_posted4 = 1'b1;
                first_at4 = $realtime;
            end
        end else begin
            if (edge8_line !== late) edge8_line = 1'bx;
            #(DECIDE);
            edge8_line = late;
            source8 = source;
            filled8 = filled;
            if (source == applied_edge) begin
                first_posted8 = 1'b1;
                first_at8 = $realtime;
            end
        end
    endtask

    // Check a decision that the controller takes at this edge. It must be known, come from
    // an edge after the line filled and at or after the edge that applied the present code,
    // and the code's first decision must have been posted. A pair read on consecutive edges
    // must come from two edges.
    task automatic check_read();
        string state;
        int unit, source;
        logic value, filled;
        real posted;

        state = dut.ctrl.state.name();
        if (state == "TRACK" && dut.ctrl.skip == 2'd0 && (dut.ctrl.timer == 2'd1 || dut.ctrl.timer == 2'd2)
            || state != "TRACK" && state != "FILL" && dut.ctrl.timer == 2'd1) begin
            unit = (state == "PROBE" || state == "BISECT") ? 4 : 8;
            value = (unit == 4) ? edge4 : edge8;
            source = (unit == 4) ? source4 : source8;
            filled = (unit == 4) ? filled4 : filled8;
            reads++;
            if (unit == 4 && enable4 !== 1'b1)
                fail($sformatf("%s read U4 at edge %0d with its sampler stopped", state, edges));
            else if ($isunknown(value))
                fail($sformatf("%s read U%0d at edge %0d while its decision resolves", state, unit, edges));
            else if (!filled)
                fail($sformatf("%s read U%0d at edge %0d from edge %0d, before the line filled", state, unit,
                               edges, source));
            else if (source < applied_edge)
                fail($sformatf("%s read U%0d at edge %0d from edge %0d, before the code of edge %0d", state,
                               unit, edges, source, applied_edge));
            else if (!((unit == 4) ? first_posted4 : first_posted8))
                fail($sformatf("%s read U%0d at edge %0d before the decision of edge %0d was posted", state,
                               unit, edges, applied_edge));
            else if (read_edge == edges - 1 && source <= read_source)
                fail($sformatf("%s read U%0d at edges %0d and %0d from one edge %0d", state, unit, read_edge,
                               edges, source));
            else begin
                posted = (unit == 4) ? first_at4 : first_at8;
                if (($realtime - posted) / period < read_margin) read_margin = ($realtime - posted) / period;
            end
            read_edge = edges;
            read_source = source;
        end
    endtask

    // Decide U4 and U8 for each edge launched into the line
    always @(posedge clk) begin
        real delay, sign, due4, due8;
        logic late4, late8;

        edges++;
        edge8_before = edge8_taken;
        edge8_taken = edge8;
        if (pd === 1'b0) check_read();
        if (!pd) begin
            launches++;

            // The code lines settle long before the edge reaches tap 0
            #(lead / 2.0);
            delay = line_delay(coarse, f_code);

            // The chopper flips the sign of the offset every cycle
            sign = (launches % 2) ? 1.0 : -1.0;
            late4 = u4_late(delay + sign * offset);
            late8 = u8_late(delay + sign * offset);
            if (launches <= fill_end) begin
                late4 = $random(rng) % 2;
                late8 = $random(rng) % 2;
            end

            due4 = lead / 2.0 + delay / 2.0;
            due8 = lead / 2.0 + delay;
            fork
                post(4, late4, edges, launches > fill_end, due4);
                post(8, late8, edges, launches > fill_end, due8);
            join_none
        end
    end

    // Follow the codes and outputs at every edge
    logic lock_seen = 1'b0;
    int   coarse_seen = -1;
    int   f_seen = -1;
    int   split_locks = 0;
    int   locks = 0;

    always @(posedge clk) begin
        #0.05;
        if (!pd) begin
            if (vern !== spread($countones(vern)))
                fail($sformatf("vernier units %b out of the spread order", vern));
            if (clr !== !lock)
                fail($sformatf("CLR %b with LOCK %b", clr, lock));
            if (enable4 !== !lock)
                fail($sformatf("U4 enable %b with LOCK %b", enable4, lock));
            if (set_q === 1'b1 && lock !== 1'b1)
                fail("SET_Q high while LOCK is low");
            if (!lock && coarse != coarse_seen) visited.push_back(coarse);
            if (coarse != coarse_seen || f_code != f_seen) begin
                applied_edge = edges;
                first_posted4 = 1'b0;
                first_posted8 = 1'b0;
            end
            if (trace)
                $display("edge %0d: coarse %0d F %0d EDGE4 %b EDGE8 %b LOCK %b D/T %.4f",
                         edges, coarse, f_code, edge4, edge8, lock,
                         line_delay(coarse, f_code) / period);
            if (lock === 1'b1 && !lock_seen) begin
                lock_edge = edges;
                if (f_code == f_seen) split_locks++;
            end
        end
        coarse_seen = coarse;
        f_seen = f_code;
        lock_seen = lock;
    end

    // Follow the gated clock once locked. It pulses only at the two reads of a pair, on
    // consecutive edges, the next pair four cycles after a pair that agreed and sixteen
    // after one that split, and the registers behind it hold in between.
    wire [48:0] gated_registers = {dut.ctrl.state, dut.ctrl.coarse, dut.ctrl.fine, dut.ctrl.low,
                                   dut.ctrl.high, dut.ctrl.position, dut.ctrl.first, dut.ctrl.LOCK,
                                   dut.ctrl.VERN};
    logic [48:0] registers_held;
    int   gated_pulses = 0;
    int   pulses_seen = 0;
    int   next_read = -1;
    int   gap = 0, gap_last = 0;
    logic first_read = 1'b0;
    int   pairs_four = 0, pairs_sixteen = 0, returns = 0;

    always @(posedge dut.ctrl.clock_search) gated_pulses++;

    always @(posedge clk) begin
        logic pulsed;
        #0.05;
        pulsed = gated_pulses != pulses_seen;
        pulses_seen = gated_pulses;
        if (pd === 1'b0 && lock === 1'b1) begin
            if (next_read < 0) begin
                // LOCK rose at the second read of a pair
                if (!pulsed) fail($sformatf("LOCK rose at edge %0d without a pulse of the gated clock", edges));
                gap_last = 0;
                gap = (edge8_before != edge8_taken) ? 16 : 4;
                next_read = edges + gap - 1;
            end else if (edges == next_read || edges == next_read + 1) begin
                if (!pulsed)
                    fail($sformatf("no read at edge %0d, %0d cycles after the last pair", edges, gap));
                else if (edges == next_read)
                    first_read = edge8_taken;
                else begin
                    if (gap == 16) pairs_sixteen++;
                    else pairs_four++;
                    if (gap == 4 && gap_last == 16) returns++;
                    gap_last = gap;
                    gap = (first_read != edge8_taken) ? 16 : 4;
                    next_read = edges + gap - 1;
                end
            end else if (pulsed)
                fail($sformatf("gated clock pulsed at edge %0d between reads, next read at edge %0d", edges,
                               next_read));
            else if (gated_registers !== registers_held)
                fail($sformatf("gated registers changed at edge %0d between reads", edges));
        end else begin
            next_read = -1;
        end
        registers_held = gated_registers;
    end

    // Send legal frames at random, as the PWM logic would
    int frame_wait = 0;

    always @(posedge clk) begin
        #0.2;
        start = 1'b0;
        match = 1'b0;
        if (frame_wait == 0) begin
            start = 1'b1;
            code = $random(rng);
            frame_wait = 1 + {$random(rng)} % 3;
        end else begin
            frame_wait--;
            match = frame_wait == 0;
        end
    end

    // Check that the controller climbs the fixed probe list
    task automatic check_probes(input int number);
        int expected [$];
        string text = "";
        logic reached = 1'b0;
        foreach (probes[i]) begin
            if (!reached) expected.push_back(probes[i]);
            reached = reached || u4_late(line_delay(probes[i], 224));
        end
        foreach (visited[i]) begin
            if (i < 16) text = {text, $sformatf(" %0d", visited[i])};
        end
        if (number == 1) $display("codes before LOCK:%s ...", text);
        // An offset can turn a probe near the threshold either way
        if (offset == 0.0) begin
            int wrong = -1;
            foreach (expected[i])
                if (wrong < 0 && (i >= visited.size() || visited[i] != expected[i])) wrong = i;
            if (wrong >= 0)
                fail($sformatf("wake %0d: coarse code %0d of the search is %0d, not probe %0d",
                               number, wrong, (wrong < visited.size()) ? visited[wrong] : -1,
                               expected[wrong]));
        end
    endtask

    // Run one wake and follow the line after LOCK
    task automatic wake(input int number);
        real error, reach_down, reach_up, rate, needed;
        int pd_edge, cycles, f_last, coarse_locked, saturated;

        @(posedge clk);
        #(pd_phase * period);
        drift_now = 0.0;
        visited.delete();
        visited.push_back(coarse);
        lock_edge = -1;
        pd = 1'b0;
        pd_edge = edges;
        applied_edge = edges + 1;
        first_posted4 = 1'b0;
        first_posted8 = 1'b0;
        fill_end = launches + 8;

        // Wait for LOCK
        for (int cycle = 0; cycle < 200 && lock_edge < 0; cycle++) @(posedge clk);
        #0.1;
        if (lock_edge < 0) begin
            fail($sformatf("wake %0d: no LOCK within 200 cycles, coarse %0d F %0d", number,
                           coarse, f_code));
        end else begin
            cycles = lock_edge - pd_edge;
            locks++;
            error = (line_delay(coarse, f_code) - period) / period * 100.0;
            reach_down = factor * f_code * UNIT / period * 100.0;
            reach_up = factor * (511 - f_code) * UNIT / period * 100.0;
            $display("wake %0d: LOCK at cycle %0d, coarse %0d F %0d, error %.3f %%, tracking -%.2f %% +%.2f %% of T",
                     number, cycles, coarse, f_code, error, reach_down, reach_up);
            check_probes(number);
            if (magnitude(error) > 0.25)
                fail($sformatf("wake %0d: LOCK with the line %.3f %% of T off", number, error));
            if (cycles > worst_cycles) worst_cycles = cycles;
            if (cycles > limit)
                fail($sformatf("wake %0d: LOCK at cycle %0d, later than %0d", number, cycles, limit));
            if (reach_down < worst_reach) worst_reach = reach_down;
            if (reach_up < worst_reach) worst_reach = reach_up;

            // Drift the line at a fraction of the fastest tracking speed, one unit a pair at
            // the four-cycle read rate, and check the error in every cycle while some F can
            // still reach the target
            f_last = f_code;
            coarse_locked = coarse;
            saturated = 0;
            rate = drift * factor * UNIT / (4.0 * period);
            for (int cycle = 0; cycle < hold_cycles; cycle++) begin
                drift_now = rate * cycle;
                error = (line_delay(coarse, f_code) - period) / period * 100.0;
                needed = (period - line_delay(coarse, 0)) / (factor * UNIT * (1.0 + drift_now));
                if (needed >= 0.0 && needed <= 511.0) begin
                    if (magnitude(error) > magnitude(worst_error)) worst_error = error;
                    if (magnitude(error) > 0.25)
                        fail($sformatf("wake %0d: error %.3f %% of T %0d cycles after LOCK, coarse %0d F %0d",
                                       number, error, cycle, coarse, f_code));
                end else if (needed < -8.0 || needed > 519.0) begin
                    if (f_code != ((needed < 0.0) ? 0 : 511))
                        fail($sformatf("wake %0d: F %0d, not held at its end", number, f_code));
                    else if (saturated++ == 0)
                        $display("wake %0d: F held at %0d from %0d cycles after LOCK, drift %.2f %%",
                                 number, f_code, cycle, drift_now * 100.0);
                end
                if (lock !== 1'b1) fail($sformatf("wake %0d: LOCK fell without PD", number));
                if (coarse != coarse_locked)
                    fail($sformatf("wake %0d: coarse code moved to %0d after LOCK", number, coarse));
                if (f_code > f_last + 1 || f_code + 1 < f_last)
                    fail($sformatf("wake %0d: F jumped from %0d to %0d", number, f_last, f_code));
                f_last = f_code;
                @(posedge clk);
                #0.1;
            end
            if (drift != 0.0 && saturated == 0)
                fail($sformatf("wake %0d: F never reached its end, F %0d", number, f_code));
        end

        // Power down again
        #(period / 3.0);
        pd = 1'b1;
        #0.001;
        if (lock !== 1'b0) fail("LOCK did not fall at once with PD");
        repeat (4) @(posedge clk);
    endtask

    initial begin
        void'($value$plusargs("factor=%f", factor));
        void'($value$plusargs("slow=%d", slow));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("drift=%f", drift));
        void'($value$plusargs("hold=%d", hold_cycles));
        void'($value$plusargs("wakes=%d", wakes));
        void'($value$plusargs("pd_phase=%f", pd_phase));
        void'($value$plusargs("sweep_to=%f", sweep_to));
        void'($value$plusargs("sweep_step=%f", sweep_step));
        void'($value$plusargs("intercept=%d", intercept));
        void'($value$plusargs("trace=%d", trace));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("need_split=%d", need_split));
        void'($value$plusargs("need_rates=%d", need_rates));
        period = slow ? 162.760 : 81.380;
        high_time = duty * period;
        lead = period / 4.0;
        c0 = slow ? c0_slow : c0_fast;
        c0_line = (intercept < 0) ? c0 : intercept;
        limit = 64;
        void'($value$plusargs("limit=%d", limit));
        rng = seed;
        $timeformat(-9, 2, " ns", 0);
        plan_probes();
        begin
            string text;
            text = "";
            foreach (probes[i]) text = {text, $sformatf(" %0d", probes[i])};
            $display("line: k %.3f%s, %s rate, duty %.2f, offset +-%.1f ps, intercept %0d, drift %.2f of the tracking speed",
                     factor, (sweep_to > factor) ? $sformatf(" to %.3f", sweep_to) : "",
                     slow ? "slow" : "fast", duty, offset * 1000.0, c0_line, drift);
            $display("probes:%s", text);
        end

        // Raise PD from unknown, as the co-simulation does at its start
        #0.5 pd = 1'b1;
        fork
            forever begin
                clk = 1'b1;
                #(high_time);
                clk = 1'b0;
                #(period - high_time);
            end
        join_none

        repeat (4) @(posedge clk);
        if (sweep_to > factor) begin
            int number;
            number = 0;
            for (real k = factor; k <= sweep_to + 1e-9; k += sweep_step) begin
                real target;
                factor = k;
                number++;

                // Skip a line that no code can lock
                target = (period / factor - 256 * UNIT) / LSB - c0_line;
                if (target < 0.5 || target > 126.5) begin
                    skipped++;
                end else begin
                    wake(number);
                    pd_phase = wrap(pd_phase + 0.37, 1.0);
                end
            end
        end else begin
            for (int number = 1; number <= wakes; number++) begin
                wake(number);
                pd_phase = wrap(pd_phase + 0.45, 1.0);
            end
        end

        if (skipped > 0) $display("sweep: %0d values of k out of the code range, skipped", skipped);
        $display("locks: %0d, %0d of them on a split pair", locks, split_locks);
        if (need_split && split_locks == 0) fail("no LOCK came from a split pair");
        $display("tracking: %0d pairs read four cycles after an agreeing pair, %0d sixteen after a split, %0d returns to four",
                 pairs_four, pairs_sixteen, returns);
        if (need_rates && (pairs_four == 0 || pairs_sixteen == 0 || returns == 0))
            fail("tracking did not read at both rates and return to four cycles");
        $display("reads: %0d decisions, the earliest %.3f of a period after its code's first decision",
                 reads, read_margin);
        $display("lock_cycles = %0d", worst_cycles);
        $display("lock_error_pct = %.4f", worst_error);
        $display("tracking_pct = %.3f", worst_reach);
        $display("failures = %0d", failures);
        $display("RESULT %s", failures == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
