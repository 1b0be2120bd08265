`timescale 1ns/1ps

// Model wake top
module bugtick_model_wake #(
    parameter real INTERCEPT_FAST = 6.06,
    parameter real INTERCEPT_SLOW = 13.20,
    parameter real COARSE_FAST = 0.122,
    parameter real COARSE_SLOW = 0.122,
    parameter real FINE_FAST = 0.023,
    parameter real FINE_SLOW = 0.023,
    parameter real VERN_FAST = 0.023,
    parameter real VERN_SLOW = 0.023
);

    localparam real PD_FALL = 200.0;
    localparam int CYCLES = 200;
    localparam int AFTER_LOCK = 40;

    int  slow = 0;
    real period;
    logic clk = 1'b0, pd = 1'b0;
    wire edge4, edge8;
    wire [8:0] ph;
    wire [31:0] out;

    bugtick_logic logic_block (
        .in({clk, pd, slow[0], 1'b0, 1'b0, 3'b000, edge4, edge8}),
        .out(out),
        .enable4()
    );

    wire [6:0] coarse = out[31:25];
    wire [5:0] fine = out[24:19];
    wire [8:1] vern = out[18:11];
    wire       lock = out[0];

    bugtick_line #(
        .INTERCEPT_FAST(INTERCEPT_FAST), .INTERCEPT_SLOW(INTERCEPT_SLOW),
        .COARSE_FAST(COARSE_FAST), .COARSE_SLOW(COARSE_SLOW),
        .FINE_FAST(FINE_FAST), .FINE_SLOW(FINE_SLOW),
        .VERN_FAST(VERN_FAST), .VERN_SLOW(VERN_SLOW)
    ) line (
        .CLK(clk), .PD(pd), .SLOW(slow[0]), .COARSE(coarse), .FINE(fine), .VERN(vern),
        .EDGE4(edge4), .EDGE8(edge8), .PH(ph)
    );

    initial begin
        real lock_time, error, worst;
        int cycles_after;

        if (!$value$plusargs("slow=%d", slow)) slow = 0;
        period = slow ? 162.76 : 81.38;
        $display("model wake, %s rate", slow ? "slow" : "fast");

        // Run CLK from the start, and raise PD so that it resets the logic, then let it fall
        fork
            forever #(period / 2.0) clk = !clk;
        join_none
        #1 pd = 1'b1;
        #(PD_FALL - 1.0) pd = 1'b0;

        // Wait for LOCK
        fork : waiting
            begin
                @(posedge lock);
                disable waiting;
            end
            begin
                #(CYCLES * period);
                $display("no LOCK within %0d cycles", CYCLES);
                $finish;
            end
        join
        lock_time = $realtime - PD_FALL;
        $display("LOCK at %.1f ns, coarse %0d, F %0d", lock_time, coarse, {fine, 3'b000} + $countones(vern));

        // Take the worst error of the line's total delay after LOCK
        worst = 0.0;
        for (cycles_after = 0; cycles_after < AFTER_LOCK; cycles_after++) begin
            @(posedge clk);
            #(period / 2.0);
            error = (line.tap(8) - period) / period * 100.0;
            if ((error < 0.0 ? -error : error) > (worst < 0.0 ? -worst : worst)) worst = error;
        end
        $display("wake_us = %.4f", lock_time / 1000.0);
        $display("lock_error_pct = %.4f", worst);
        $finish;
    end

endmodule
