`timescale 1ns/1ps

// Bugtick line model
module bugtick_line #(
    // Cell delay at coarse 0 and F 0, coarse step, fine step and vernier unit, in ns, at
    // each rate. The defaults are round values near the tt cell; the model bench sets them
    // from its fit at the corner.
    parameter real INTERCEPT_FAST = 6.06,
    parameter real INTERCEPT_SLOW = 13.20,
    parameter real COARSE_FAST = 0.122,
    parameter real COARSE_SLOW = 0.122,
    parameter real FINE_FAST = 0.023,
    parameter real FINE_SLOW = 0.023,
    parameter real VERN_FAST = 0.023,
    parameter real VERN_SLOW = 0.023,

    // Input stage, lead cell and U0, from CLK to tap 0
    parameter real LEAD = 20.0,

    // Detector: offset that alternates with the chop state, residual that does not, and
    // the time from a phase to its decision
    parameter real OFFSET = 0.0,
    parameter real RESIDUAL = 0.0,
    parameter real DECIDE = 1.0,

    // Header: time from PD falling until the line passes edges
    parameter real WAKE = 200.0
) (
    input  wire       CLK,
    input  wire       PD,
    input  wire       SLOW,
    input  wire [6:0] COARSE,
    input  wire [5:0] FINE,
    input  wire [8:1] VERN,
    output logic      EDGE4,
    output logic      EDGE8,
    output logic [8:0] PH
);

    real period = 0.0;
    real high_time = 0.0;
    real last_rise = -1.0;
    real awake_at = 0.0;
    logic chop = 1'b0;

    // Cell k's delay, affine in its codes
    function automatic real cell_delay(input int k);
        real intercept, coarse_step, fine_step, vern_unit;
        intercept = SLOW ? INTERCEPT_SLOW : INTERCEPT_FAST;
        coarse_step = SLOW ? COARSE_SLOW : COARSE_FAST;
        fine_step = SLOW ? FINE_SLOW : FINE_FAST;
        vern_unit = SLOW ? VERN_SLOW : VERN_FAST;
        cell_delay = intercept + coarse_step * COARSE + fine_step * FINE + (VERN[k] ? vern_unit : 0.0);
    endfunction

    // Tap k after tap 0, the running sum of the cells
    function automatic real tap(input int k);
        real sum;
        sum = 0.0;
        for (int stage = 1; stage <= k; stage++) sum = sum + cell_delay(stage);
        tap = sum;
    endfunction

    function automatic real wrap(input real value, input real span);
        wrap = value - span * $floor(value / span);
    endfunction

    // Measure the period and high time of CLK
    always @(posedge CLK) begin
        if (last_rise >= 0.0) period = $realtime - last_rise;
        last_rise = $realtime;
    end

    always @(negedge CLK)
        if (last_rise >= 0.0) high_time = $realtime - last_rise;

    // Start the line once the header has filled VDDA
    always @(negedge PD) awake_at = $realtime + WAKE;

    always @(posedge PD) begin
        EDGE4 <= 1'b0;
        EDGE8 <= 1'b0;
    end

    initial begin
        EDGE4 = 1'b0;
        EDGE8 = 1'b0;
        PH = '0;
    end

    // Post U4's and U8's decisions on one edge. The code lines settle before the edge
    // reaches tap 0, so the taps are taken from the codes half the lead after CLK, and a
    // code applied at an edge already shapes that edge.
    task automatic decide(input real sign);
        real delay4, delay8, error4, error8;
        #(LEAD / 2.0);
        delay4 = tap(4);
        delay8 = tap(8);

        // U8: tap 8 against tap 0 one period later
        error8 = wrap(delay8 - period + sign * OFFSET + RESIDUAL + period / 2.0, period) - period / 2.0;

        // U4: tap 4 against the complement of tap 0
        error4 = wrap(delay4 - high_time + sign * OFFSET + RESIDUAL + period / 2.0, period) - period / 2.0;

        #(LEAD / 2.0 + delay4 + DECIDE);
        if (!PD) EDGE4 = error4 > 0.0;
        #(delay8 - delay4);
        if (!PD) EDGE8 = error8 > 0.0;
    endtask

    // Launch one edge per CLK cycle
    always @(posedge CLK)
        if (!PD && period > 0.0 && $realtime >= awake_at) begin
            chop = !chop;
            fork
                decide(chop ? 1.0 : -1.0);
            join_none
        end

    // Raise each phase at its tap and drop it with CLK's high time
    for (genvar k = 0; k <= 8; k++) begin : phases
        always @(posedge CLK)
            if (!PD && period > 0.0 && $realtime >= awake_at)
                fork
                    begin
                        #(LEAD / 2.0);
                        #(LEAD / 2.0 + tap(k)) PH[k] = 1'b1;
                        #(high_time) PH[k] = 1'b0;
                    end
                join_none
    end

endmodule
