`timescale 1ns/1ps

// Sequencer testbench with the phases, multiplexer and flip-flop as events
module tb_seq;

    real period = 81.380;
    real duty = 0.5;
    real lead_taps = 2.0;
    real margin = 0.0;
    int  seed = 7;

    logic clk = 1'b0, reset, lock = 1'b0;
    logic start = 1'b0, match = 1'b0;
    logic [2:0] code = 3'd0;
    wire set_q, rst_q, clr;
    wire [6:0] therm;

    bugtick_seq dut (
        .CLK(clk),
        .RESET(reset),
        .LOCK(lock),
        .START(start),
        .MATCH(match),
        .CODE(code),
        .SET_Q(set_q),
        .RST_Q(rst_q),
        .CLR(clr),
        .THERM(therm)
    );

    int failures = 0;
    int rng = 7;
    int edge_number = 0;
    int pulses = 0;
    int frames_sent = 0;
    real lead;
    real margin_worst = 1e9;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30) $display("FAIL %0t: %s", $realtime, message);
    endtask

    // Phase k rises at CLK + L0 + kT/8 and follows both edges of CLK
    logic [7:0] phase = '0;

    for (genvar k = 0; k < 8; k++) begin : taps
        always @(clk) phase[k] <= #(lead + k * period / 8.0) clk;
    end

    // The multiplexer latches THERM at the rising edge of ph4
    logic [2:0] select = 3'd0;
    wire mux = phase[select];

    always @(posedge phase[4]) select <= #0.1 3'($countones(therm));

    // Set-reset flip-flop: set core at ph0, reset core at the multiplexer output, CLR clear
    logic pwm = 1'b0;
    real  rise_time = 0.0;
    real  set_change = -1e9, rst_change = -1e9, therm_change = -1e9;
    real  set_sample = -1e9, rst_sample = -1e9, therm_sample = -1e9;

    always @(set_q) begin
        set_change = $realtime;
        note_margin("SET_Q", set_change - set_sample);
    end

    always @(rst_q) begin
        rst_change = $realtime;
        if (pwm || rst_q === 1'b0) note_margin("RST_Q", rst_change - rst_sample);
    end

    always @(therm) begin
        therm_change = $realtime;
        note_margin("THERM", therm_change - therm_sample);
    end

    string margin_where = "";

    task automatic note_margin(input string name, input real gap);
        if (lock === 1'b1 && reset === 1'b0) begin
            if (gap < margin_worst) begin
                margin_worst = gap;
                margin_where = $sformatf("%s at %0t", name, $realtime);
            end
            if (gap < margin)
                fail($sformatf("%s sampled %.2f ns from its change, margin %.2f ns", name, gap, margin));
        end
    endtask

    always @(posedge phase[0]) begin
        set_sample = $realtime;
        note_margin("SET_Q", set_sample - set_change);
        if (set_q === 1'b1 && !clr) begin
            if (pwm) fail("set while the pulse is high");
            pwm = 1'b1;
            rise_time = $realtime;
        end
    end

    always @(posedge mux) begin
        if (pwm) begin
            rst_sample = $realtime;
            note_margin("RST_Q", rst_sample - rst_change);
        end
        if (rst_q === 1'b1 && pwm) begin
            pwm = 1'b0;
            check_pulse($realtime);
        end
    end

    always @(posedge clr) if (pwm) begin
        pwm = 1'b0;
        $display("sequencer: pulse cleared by CLR at %0t", $realtime);
    end

    // A new select must not make an edge while RST_Q is high (a code 4 or 7 frame
    // followed by code 0 has its THERM change between two CLK edges)
    always @(posedge phase[4]) begin
        therm_sample = $realtime;
        note_margin("THERM", therm_sample - therm_change);
        if (3'($countones(therm)) != select) begin
            if (rst_q !== 1'b0 && clr === 1'b0)
                fail("THERM taken into the multiplexer while RST_Q is high");
            note_margin("RST_Q at the select change", therm_sample - rst_change);
            rst_sample = therm_sample;
        end
    end

    // Frames the sequencer has taken: START edge time, MATCH edge time, code
    real expect_rise [$];
    real expect_fall [$];
    int  expect_code [$];

    task automatic check_pulse(input real fall_time);
        real width, want;
        pulses++;
        if (expect_rise.size() == 0) begin
            fail($sformatf("pulse at %.2f ns that no frame asked for", rise_time));
        end else begin
            want = expect_fall[0] - expect_rise[0];
            width = fall_time - rise_time;
            if (rise_time - expect_rise[0] > 0.01 || rise_time - expect_rise[0] < -0.01
                    || width - want > 0.01 || width - want < -0.01)
                fail($sformatf("code %0d pulse from %.2f ns, width %.3f ns, expected from %.2f ns, width %.3f ns",
                               expect_code[0], rise_time, width, expect_rise[0], want));
            void'(expect_rise.pop_front());
            void'(expect_fall.pop_front());
            void'(expect_code.pop_front());
        end
    endtask

    // Clock
    real edge_time = 0.0;

    initial begin
        #(period);
        forever begin
            clk = 1'b1;
            edge_time = $realtime;
            edge_number++;
            #(duty * period);
            clk = 1'b0;
            #((1.0 - duty) * period);
        end
    end

    // Follow LOCK, CLR, SET_Q and THERM
    always @(lock or clr) #0.001 if (clr !== !lock) fail($sformatf("CLR %b with LOCK %b", clr, lock));
    always @(posedge set_q) #0.001 if (lock !== 1'b1) fail("SET_Q high while LOCK is low");

    // Send one frame: START for one cycle, MATCH some cycles later, a gap after
    real start_edge;

    task automatic frame(input int frame_code, input int length, input int gap);
        @(posedge clk);
        #0.2;
        start = 1'b1;
        code = frame_code;
        @(posedge clk);
        start_edge = $realtime;
        if (lock === 1'b1) begin
            expect_rise.push_back(start_edge + lead);
            expect_fall.push_back(start_edge + length * period + lead + frame_code * period / 8.0);
            expect_code.push_back(frame_code);
        end
        frames_sent++;
        #0.2;
        start = 1'b0;
        repeat (length - 1) @(posedge clk);
        #0.2;
        match = 1'b1;
        @(posedge clk);
        #0.2;
        match = 1'b0;
        code = $random(rng);
        repeat (gap) @(posedge clk);
    endtask

    // Codes in which every ordered pair appears once
    int pair_codes [$];

    // Take the highest unused successor each time (a de Bruijn sequence of order 2)
    task automatic plan_pairs();
        bit used [8][8];
        int last = 0;
        logic found = 1'b1;
        pair_codes.delete();
        pair_codes.push_back(last);
        while (found) begin
            found = 1'b0;
            for (int next = 7; next >= 0 && !found; next--)
                if (!used[last][next]) begin
                    used[last][next] = 1'b1;
                    pair_codes.push_back(next);
                    last = next;
                    found = 1'b1;
                end
        end
    endtask

    task automatic settle();
        repeat (4) @(posedge clk);
        if (expect_rise.size() != 0) begin
            fail($sformatf("%0d frames gave no pulse", expect_rise.size()));
            expect_rise.delete();
            expect_fall.delete();
            expect_code.delete();
        end
    endtask

    initial begin
        int seen [8][8];

        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("lead=%f", lead_taps));
        void'($value$plusargs("margin=%f", margin));
        void'($value$plusargs("seed=%d", seed));
        rng = seed;
        lead = lead_taps * period / 8.0;
        $timeformat(-9, 2, " ns", 0);
        $display("sequencer: duty %.2f, L0 %.2f taps, margin asked %.2f ns", duty, lead_taps, margin);

        // Hold reset, then release it after a rising edge as the wake reset does
        reset = 1'bx;
        #0.5 reset = 1'b1;
        repeat (3) @(posedge clk);
        #0.3 reset = 1'b0;

        // Frames before LOCK must give no pulse
        for (int i = 0; i < 8; i++) frame(i, 1 + i % 3, i % 2);
        if (pulses != 0) fail($sformatf("%0d pulses before LOCK", pulses));
        @(posedge clk);
        #0.3 lock = 1'b1;
        $display("sequencer: LOCK high at edge %0d", edge_number);

        // Every ordered pair of codes in back-to-back two-cycle frames
        plan_pairs();
        foreach (pair_codes[i]) begin
            frame(pair_codes[i], 1, 0);
            if (i > 0) seen[pair_codes[i - 1]][pair_codes[i]]++;
        end
        settle();
        for (int a = 0; a < 8; a++)
            for (int b = 0; b < 8; b++)
                if (seen[a][b] == 0) fail($sformatf("pair %0d then %0d not sent", a, b));
        $display("sequencer: %0d back-to-back frames, every pair of codes, %0d pulses, %0d failures",
                 pair_codes.size(), pulses, failures);

        // The named cases once more
        frame(4, 1, 0);
        frame(0, 1, 0);
        frame(7, 1, 0);
        frame(0, 1, 0);
        frame(0, 1, 0);
        frame(7, 1, 0);
        settle();

        // Longer frames and gaps
        for (int i = 0; i < 64; i++) frame(i % 8, 1 + {$random(rng)} % 4, {$random(rng)} % 3);
        settle();
        $display("sequencer: %0d frames in all, %0d pulses, %0d failures", frames_sent, pulses, failures);

        // Power down in the middle of a frame, then lock again
        fork
            frame(5, 3, 0);
            begin
                repeat (2) @(posedge clk);
                #(period / 3.0);
                reset = 1'b1;
                lock = 1'b0;
            end
        join
        #0.001;
        if (set_q !== 1'b0 || rst_q !== 1'b1 || clr !== 1'b1 || therm !== 7'd0)
            fail("outputs not cleared by the reset");
        expect_rise.delete();
        expect_fall.delete();
        expect_code.delete();
        repeat (3) @(posedge clk);
        #0.3 reset = 1'b0;
        frame(6, 2, 0);
        @(posedge clk);
        #0.3 lock = 1'b1;
        for (int i = 0; i < 16; i++) frame(7 - i % 8, 1, 0);
        settle();
        if (pwm) fail("pulse still high at the end");

        $display("sequencer: %0d frames, %0d pulses, worst sampling margin %.2f ns (%.3f T), %s",
                 frames_sent, pulses, margin_worst, margin_worst / period, margin_where);
        $display("failures = %0d", failures);
        $display("RESULT %s", failures == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
