`timescale 1ns/1ps

// Wake bench frame source around the line model
module tb_wake_frames;

    localparam int FRAMES = 12;
    localparam int CYCLES = 140;

    real  period = 81.38;
    int   slow = 0;
    logic clk = 1'b0, pd = 1'b0;
    wire  edge4, edge8;
    wire  [8:0] ph;
    wire  [31:0] out;
    wire  enable4;

    // START, MATCH and CODE high, as a wrong hookup would drive them
    bugtick_wake_frames dut (
        .in({clk, pd, slow[0], 1'b1, 1'b1, 3'b111, edge4, edge8}),
        .out(out),
        .enable4(enable4)
    );

    wire [6:0] coarse = out[31:25];
    wire [5:0] fine = out[24:19];
    wire [8:1] vern = out[18:11];
    wire [6:0] therm = out[10:4];
    wire       set_q = out[3];
    wire       lock = out[0];

    bugtick_line line (
        .CLK(clk), .PD(pd), .SLOW(slow[0]), .COARSE(coarse), .FINE(fine), .VERN(vern),
        .EDGE4(edge4), .EDGE8(edge8), .PH(ph)
    );

    int codes [FRAMES] = '{0, 1, 2, 3, 4, 5, 6, 7, 0, 4, 0, 7};
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30) $display("FAIL %0t: %s", $realtime, message);
    endtask

    initial begin
        int cycle, lock_cycle, frame, sets;

        if (!$value$plusargs("slow=%d", slow)) slow = 0;
        period = slow ? 162.76 : 81.38;
        $display("wake frames, %s rate", slow ? "slow" : "fast");

        // Run CLK, then wake the logic
        fork
            forever #(period / 2.0) clk = !clk;
        join_none
        #1 pd = 1'b1;
        #199 pd = 1'b0;

        // Log every rising CLK: LOCK as the frame source samples it, then SET_Q and THERM after it
        lock_cycle = -1;
        frame = 0;
        sets = 0;
        for (cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            if (lock_cycle < 0 && lock === 1'b1) begin
                lock_cycle = cycle;
                $display("LOCK first sampled at cycle %0d", cycle);
            end
            #1;
            if (set_q !== 1'b1) continue;
            sets++;

            // The sequencer takes START one edge after the frame source sets it
            if (frame >= FRAMES) begin
                fail($sformatf("SET_Q at cycle %0d after the last frame", cycle));
            end else if (lock_cycle < 0 || cycle != lock_cycle + 1 + 2 * frame) begin
                fail($sformatf("frame %0d set at cycle %0d, LOCK first sampled at cycle %0d",
                               frame, cycle, lock_cycle));
            end else if ($countones(therm) != codes[frame] || therm != 7'(~(7'h7f << codes[frame]))) begin
                fail($sformatf("frame %0d carries THERM %b, code %0d expected", frame, therm, codes[frame]));
            end else begin
                $display("frame %0d at cycle %0d, code %0d", frame, cycle, codes[frame]);
            end
            frame++;
        end

        if (lock_cycle < 0) fail($sformatf("no LOCK within %0d cycles", CYCLES));
        if (sets != FRAMES) fail($sformatf("%0d frames, %0d expected", sets, FRAMES));
        $display("failures = %0d", failures);
        $display("RESULT %s", failures ? "FAIL" : "PASS");
        $finish;
    end

endmodule
