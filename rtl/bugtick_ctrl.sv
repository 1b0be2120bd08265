`timescale 1ns/1ps

// Bugtick lock controller
module bugtick_ctrl #(
    parameter int C0_FAST = 41,
    parameter int C0_SLOW = 100
) (
    input  wire        CLK,
    input  wire        RESET,
    input  wire        SLOW,
    input  wire        EDGE4,
    input  wire        EDGE8,
    output logic [6:0] COARSE,
    output logic [5:0] FINE,
    output logic [8:1] VERN,
    output logic       LOCK,
    output wire        ENABLE4
);

    typedef enum logic [2:0] {FILL, PROBE, BISECT, WINDOW, SEARCH, TRACK} state_t;

    localparam logic [8:0] F_MID = 9'd256;

    // Run the coarse searches 32 units below mid-scale. The fine search then ends within
    // about half a coarse step of the middle, so tracking has room both ways.
    localparam logic [8:0] F_WINDOW = 9'd224;

    // Turn on vernier units in the spread order U1 U5 U3 U7 U2 U6 U4 U8
    function automatic logic [8:1] spread(input logic [2:0] count);
        logic [8:1] units;
        units[1] = count > 3'd0;
        units[5] = count > 3'd1;
        units[3] = count > 3'd2;
        units[7] = count > 3'd3;
        units[2] = count > 3'd4;
        units[6] = count > 3'd5;
        units[4] = count > 3'd6;
        units[8] = 1'b0;
        return units;
    endfunction

    state_t     state;
    logic [1:0] timer;
    logic [1:0] skip;
    logic [6:0] coarse;
    logic [8:0] fine;
    logic [7:0] low, high;
    logic [3:0] position;
    logic       first;

    // Intercept of the line in codes at this rate
    wire [7:0] intercept = SLOW ? 8'(C0_SLOW) : 8'(C0_FAST);
    wire [8:0] span = {2'b00, coarse} + {1'b0, intercept};

    // Next probe raises code plus intercept by at most 1.5 times
    wire [9:0] grown = {1'b0, span} + {2'b00, span[8:1]};
    wire [9:0] grown_code = grown - {2'b00, intercept};
    wire [6:0] probe_next = (grown_code > 10'd127) ? 7'd127 : grown_code[6:0];

    // Read a code's decision two edges after the code is applied. The detectors' EDGE
    // outputs change only when a decision changes, and U8's decision on the code's first
    // edge has held for at least 0.4 of a period by then, so they go straight into the
    // state registers without a flop.
    wire decision_due = timer == 2'd1;

    // Split the bounds on the decision. The bound arithmetic is held still outside the
    // coarse searches to save power while tracking.
    wire       late = (state == PROBE || state == BISECT) ? EDGE4 : (state == WINDOW) && EDGE8;
    wire [7:0] low_next = late ? low : {1'b0, coarse};
    wire [7:0] high_next = late ? {1'b0, coarse} : high;
    wire [8:0] bound_sum = {1'b0, low_next} + {1'b0, high_next};
    wire [6:0] middle = bound_sum[7:1];
    wire       bracketed = high_next - low_next == 8'd1;

    // Size the window from the U4 result, (c4 + c0) x 5/16 each side. Its bounds are
    // taken as early and late without a test, so the high bound sits one code past it.
    wire [8:0] result_span = {1'b0, low_next} + {1'b0, intercept};
    wire [10:0] result_scaled = ({2'b00, result_span} << 2) + {2'b00, result_span};
    wire [6:0] half_width = result_scaled[10:4];
    wire [7:0] window_low = (low_next > {1'b0, half_width}) ? low_next - {1'b0, half_width} : 8'd0;
    wire [8:0] window_top = {1'b0, low_next} + {2'b00, half_width};
    wire [7:0] window_high = (window_top > 9'd127) ? 8'd128 : window_top[7:0] + 8'd1;
    wire [8:0] window_sum = {1'b0, window_low} + {1'b0, window_high};
    wire [6:0] window_middle = window_sum[7:1];

    // Keep or drop the bit under test of F
    wire [8:0] bit_tested = 9'd1 << position;
    wire [8:0] fine_kept = EDGE8 ? fine & ~bit_tested : fine;

    // Pair of tracking decisions from consecutive cycles, read in the frames that skip
    // leaves free
    wire pair_frame = state == TRACK && skip == 2'd0;
    wire first_due = pair_frame && timer == 2'd1;
    wire pair_due = pair_frame && timer == 2'd2;
    wire down = first && EDGE8;
    wire up = !first && !EDGE8;
    wire split = first != EDGE8;
    wire step_down = down && fine != 9'd0;
    wire step_up = up && fine != 9'd511;
    wire locks = split || step_down || step_up;

    // Next F, shared by the code flops and the vernier decode
    logic [8:0] fine_next;

    always_comb begin
        fine_next = fine;
        if (state == SEARCH && decision_due)
            fine_next = (position != 4'd0) ? fine_kept | (bit_tested >> 1) : fine_kept;
        if (pair_due) begin
            if (step_down) fine_next = fine - 9'd1;
            if (step_up) fine_next = fine + 9'd1;
        end
    end

    // Pace the steps and the pair reads. A frame of tracking is four cycles, and once
    // locked a split pair skips the next three frames, so pairs are read every four cycles
    // while they agree and every sixteen after a split.
    always_ff @(posedge CLK or posedge RESET)
        if (RESET) begin
            timer <= 2'd0;
            skip <= 2'd0;
        end else begin
            timer <= timer + 2'd1;
            case (state)
                FILL:
                    if (timer == 2'd3) timer <= 2'd3;

                TRACK:
                    if (timer == 2'd2) begin
                        if (skip != 2'd0)
                            skip <= skip - 2'd1;
                        else if (LOCK || locks)
                            skip <= split ? 2'd3 : 2'd0;
                        else
                            timer <= 2'd0;
                    end

                default:
                    if (decision_due) timer <= 2'd0;
            endcase
        end

    // Gate the search and tracking registers once locked. They change only at the two
    // reads of a pair, so their clock runs in those cycles alone.
    wire clock_enable = !LOCK || first_due || pair_due;
    wire clock_search;

    bugtick_clock_gate gate (
        .CLK(CLK),
        .ENABLE(clock_enable),
        .GATED(clock_search)
    );

    // Search and tracking
    always_ff @(posedge clock_search or posedge RESET)
        if (RESET) begin
            state <= FILL;
            coarse <= 7'd1;
            fine <= F_WINDOW;
            low <= 8'd0;
            high <= 8'd128;
            position <= 4'd8;
            first <= 1'b0;
            LOCK <= 1'b0;
        end else begin
            fine <= fine_next;

            case (state)
                // Let the line fill on the first probe. PROBE starts a cycle back, so that
                // its first decision comes from the ninth edge after PD falls, the first
                // after the line has filled.
                FILL:
                    if (timer == 2'd3) state <= PROBE;

                // Climb the probe list until U4 reads late
                PROBE:
                    if (decision_due) begin
                        low <= low_next;
                        high <= high_next;
                        if (late && !bracketed) begin
                            state <= BISECT;
                            coarse <= middle;
                        end else if (late || coarse == 7'd127) begin
                            state <= WINDOW;
                            low <= window_low;
                            high <= window_high;
                            coarse <= window_middle;
                        end else begin
                            coarse <= probe_next;
                        end
                    end

                // Bisect between the last early and the first late probe
                BISECT:
                    if (decision_due) begin
                        low <= low_next;
                        high <= high_next;
                        coarse <= middle;
                        if (bracketed) begin
                            state <= WINDOW;
                            low <= window_low;
                            high <= window_high;
                            coarse <= window_middle;
                        end
                    end

                // Bisect the window on U8 with F at mid-scale
                WINDOW:
                    if (decision_due) begin
                        low <= low_next;
                        high <= high_next;
                        coarse <= middle;
                        if (bracketed) begin
                            state <= SEARCH;
                            fine <= F_MID;
                            coarse <= low_next[6:0];
                        end
                    end

                // Decide one bit of F a step, MSB first
                SEARCH:
                    if (decision_due) begin
                        if (position != 4'd0)
                            position <= position - 4'd1;
                        else
                            state <= TRACK;
                    end

                // Move F by one for each pair of decisions that agree. The fine search
                // leaves the target between F and F + 1, so the first move is a reversal.
                // A pair is read every three cycles until LOCK.
                TRACK:
                    if (first_due)
                        first <= EDGE8;
                    else if (pair_due && locks)
                        LOCK <= 1'b1;

                default: state <= FILL;
            endcase
        end

    // Drive the vernier units from a flop so that the code lines never glitch
    always_ff @(posedge clock_search or posedge RESET)
        if (RESET) VERN <= '0;
        else VERN <= spread(fine_next[2:0]);

    // Stop U4's sampler once locked. It runs through reset, so it has decided on every
    // edge of the fill before the first probe reads it after each wake.
    assign ENABLE4 = !LOCK;

    assign COARSE = coarse;
    assign FINE = fine[8:3];

endmodule
