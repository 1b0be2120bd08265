`timescale 1ns/1ps

// Reset testbench of the logic
module tb_reset;

    localparam real PERIOD = 81.380;
    localparam int  WAKES = 24;

    logic clk = 1'b0, pd;
    logic slow = 1'b0, start = 1'b0, match = 1'b0;
    logic [2:0] code = 3'd0;
    logic edge4 = 1'b0, edge8 = 1'b0;
    wire [31:0] out;
    wire        enable4;

    bugtick_logic dut (
        .in({clk, pd, slow, start, match, code, edge4, edge8}),
        .out(out),
        .enable4(enable4)
    );

    // COARSE 1, F 224, no vernier units, THERM 0, SET_Q 0, RST_Q 1, CLR 1, LOCK 0
    localparam logic [31:0] RESET_OUT = {7'd1, 6'd28, 8'd0, 7'd0, 1'b0, 1'b1, 1'b1, 1'b0};

    int   unknowns = 0;
    int   failures = 0;
    int   rng = 3;
    logic checking = 1'b0;
    logic quiet = 1'b0;
    int   locks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL %0t: %s", $realtime, message);
    endtask

    // Count every unknown output bit, at every change and every quarter cycle
    task automatic check_known(input string where);
        if (checking && ($isunknown(out) || $isunknown(enable4))) begin
            unknowns++;
            if (unknowns <= 20) $display("FAIL %0t: unknown output %b %b (%s)", $realtime, enable4, out, where);
        end
    endtask

    always @(out or enable4) begin
        check_known("change");
        if (quiet) fail($sformatf("output changed to %b %h while PD is high", enable4, out));
    end

    // U4 runs until LOCK, through reset and every search. The enable is a port apart from
    // out, so check it once both have settled.
    always @(out or enable4) begin
        #0.001;
        if (checking && !$isunknown(out) && enable4 !== !out[0])
            fail($sformatf("U4 enable %b with LOCK %b", enable4, out[0]));
    end

    // Nothing in the wake reset block may toggle in power-down
    always @(dut.wake.clock_gated or dut.wake.count or dut.wake.READY)
        if (quiet) fail("wake reset block toggled while PD is high");

    always begin
        #(PERIOD / 4.0);
        check_known("poll");
    end

    always @(posedge out[0]) locks++;

    initial begin
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // Toggle every other input at random while PD is high
    always @(posedge clk) begin
        #1.0;
        if (pd === 1'b1) begin
            slow = $random(rng);
            start = $random(rng);
            match = $random(rng);
            code = $random(rng);
            edge4 = $random(rng);
            edge8 = $random(rng);
        end
    end

    // Hold PD for some cycles, then check that the outputs sit at their reset values
    task automatic power_down(input int cycles);
        #({$random(rng)} % 81);
        pd = 1'b1;
        #0.001;
        if (out !== RESET_OUT)
            fail($sformatf("outputs %h at PD, expected %h", out, RESET_OUT));
        #1.0;
        quiet = 1'b1;
        repeat (cycles) @(posedge clk);
        #({$random(rng)} % 81);
        quiet = 1'b0;
    endtask

    // Run awake with decisions unknown until the line has filled and posted the decision
    // of edge 9, which the controller reads first at edge 11
    task automatic awake(input int cycles, input logic line);
        real delay;
        pd = 1'b0;
        edge4 = 1'bx;
        edge8 = 1'bx;
        repeat (10) @(posedge clk);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            #0.5;
            start = cycle % 3 == 0;
            match = cycle % 3 == 2;
            if (start) code = $random(rng);
            if (line) begin
                // Settle on a line whose total delay is 0.6 T at code 0 with F at 0
                delay = PERIOD * (0.6 + out[31:25] / 200.0 + (out[24:19] * 8 + $countones(out[18:11])) / 12800.0);
                edge4 = delay > PERIOD;
                edge8 = delay > PERIOD;
            end else begin
                edge4 = $random(rng);
                edge8 = $random(rng);
            end
            @(posedge clk);
        end
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
        pd = 1'bx;
        #0.5 pd = 1'b1;
        repeat (2) @(posedge clk);
        checking = 1'b1;
        $display("reset: PD raised from unknown, outputs checked from %0t", $realtime);

        for (int wake = 1; wake <= WAKES; wake++) begin
            power_down(1 + wake % 5);
            awake(wake % 4 == 0 ? 1 + {$random(rng)} % 20 : 120, wake % 2);
            if (wake % 6 == 0)
                $display("reset: %0d wakes, %0d locks, %0d unknown, %0d failures", wake, locks,
                         unknowns, failures);
        end
        power_down(4);

        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("RESULT %s", (unknowns == 0 && failures == 0) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
