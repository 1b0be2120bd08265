`timescale 1ns/1ps

// Bugtick lock controller
module bugtick_ctrl #(
    parameter int R = 8
) (
    input  wire        CLK,
    input  wire        PD,
    input  wire        SLOW,
    input  wire        EDGE4,
    input  wire        EDGE8,
    output logic [6:0] COARSE,
    output logic [3:0] FINE,
    output logic [8:1] VERN,
    output logic       LOCK
);

    localparam int CARRY = 8 * R;
    localparam logic [6:0] F_START = 7'd32;

    typedef enum logic [2:0] {FILL, PROBE, BISECT, WINDOW, SAR, TRACK} state_t;

    // Vernier units in the spread order U1 U5 U3 U7 U2 U6 U4 U8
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

    // Release PD through two flops
    logic [1:0] ready;
    always_ff @(posedge CLK or posedge PD)
        if (PD) ready <= 2'b00;
        else    ready <= {ready[0], 1'b1};

    wire reset = ~ready[1];

    // Capture the detectors once a cycle
    logic late4, late8;
    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            late4 <= 1'b0;
            late8 <= 1'b0;
        end else begin
            late4 <= EDGE4;
            late8 <= EDGE8;
        end

    state_t     state, state_next;
    logic [2:0] timer, timer_next;
    logic [6:0] coarse, coarse_next;
    logic [6:0] fine, fine_next;
    logic [7:0] low, low_next;
    logic [7:0] high, high_next;
    logic [2:0] position, position_next;
    logic       first, first_next;
    logic       moved_down, moved_down_next;
    logic       bracketed, bracketed_next;
    logic [1:0] carried, carried_next;
    logic       lock_next;
    wire        carried_last = carried[0];

    // Bisection shared by the coarse and window searches
    wire        late = (state == PROBE || state == BISECT) ? late4 : late8;
    wire [7:0]  split_low = late ? low : {1'b0, coarse};
    wire [7:0]  split_high = late ? {1'b0, coarse} : high;
    wire [8:0]  split_sum = split_low + split_high;
    wire [6:0]  midpoint = split_sum[7:1];
    wire [6:0]  result = split_low[6:0];
    wire        bisected = (split_high - split_low) <= 8'd1;

    // Window around the coarse result, clamped to the code range
    wire [7:0]  width = SLOW ? 8'd64 : 8'd32;
    wire [7:0]  window_low = (split_low > width) ? split_low - width : 8'd0;
    wire [7:0]  window_high = (split_low + width < 8'd128) ? split_low + width : 8'd128;
    wire [8:0]  window_sum = window_low + window_high;
    wire [6:0]  window_mid = window_sum[7:1];

    // Successive approximation of F
    logic [6:0] fine_kept;
    always_comb begin
        fine_kept = fine;
        if (late8) fine_kept[position] = 1'b0;
    end

    // Tracking move from a chopped pair
    logic want_down, want_up, split, moved, carry, reversal;
    logic [6:0] track_coarse, track_fine;

    always_comb begin
        want_down = first && late8;
        want_up = !first && !late8;
        split = first != late8;
        track_coarse = coarse;
        track_fine = fine;
        moved = 1'b0;
        carry = 1'b0;
        if (want_down) begin
            if (fine != 7'd0) begin
                track_fine = fine - 7'd1;
                moved = 1'b1;
            end else if (coarse != 7'd0) begin
                track_coarse = coarse - 7'd1;
                track_fine = 7'(CARRY - 1);
                moved = 1'b1;
                carry = 1'b1;
            end
        end else if (want_up) begin
            if (fine != 7'd127) begin
                track_fine = fine + 7'd1;
                moved = 1'b1;
            end else if (coarse != 7'd127) begin
                track_coarse = coarse + 7'd1;
                track_fine = 7'(128 - CARRY);
                moved = 1'b1;
                carry = 1'b1;
            end
        end
        reversal = moved && (bracketed || want_down != moved_down);
    end

    // Step sequence
    always_comb begin
        state_next = state;
        timer_next = timer + 3'd1;
        coarse_next = coarse;
        fine_next = fine;
        low_next = low;
        high_next = high;
        position_next = position;
        first_next = first;
        moved_down_next = moved_down;
        bracketed_next = bracketed;
        carried_next = carried;
        lock_next = LOCK;

        case (state)
            // Wait for the line to fill, then read the first probe
            FILL:
                if (timer == 3'd7) begin
                    state_next = PROBE;
                    timer_next = 3'd2;
                end

            // Double the coarse code until U4 reads late
            PROBE:
                if (timer == 3'd2) begin
                    timer_next = 3'd0;
                    low_next = split_low;
                    high_next = split_high;
                    if (!late && coarse != 7'd127) begin
                        coarse_next = (coarse == 7'd64) ? 7'd127 : coarse << 1;
                    end else if (late && !bisected) begin
                        state_next = BISECT;
                        coarse_next = midpoint;
                    end else begin
                        state_next = WINDOW;
                        low_next = window_low;
                        high_next = window_high;
                        coarse_next = window_mid;
                    end
                end

            // Bisect between the last early and the first late code
            BISECT:
                if (timer == 3'd2) begin
                    timer_next = 3'd0;
                    low_next = split_low;
                    high_next = split_high;
                    if (!bisected) begin
                        coarse_next = midpoint;
                    end else begin
                        state_next = WINDOW;
                        low_next = window_low;
                        high_next = window_high;
                        coarse_next = window_mid;
                    end
                end

            // Bisect the coarse code on U8 inside the window
            WINDOW:
                if (timer == 3'd2) begin
                    timer_next = 3'd0;
                    low_next = split_low;
                    high_next = split_high;
                    if (!bisected) begin
                        coarse_next = midpoint;
                    end else begin
                        state_next = SAR;
                        coarse_next = result;
                        fine_next = 7'd64;
                        position_next = 3'd6;
                    end
                end

            // Decide one bit of F a step, MSB first
            SAR:
                if (timer == 3'd2) begin
                    timer_next = 3'd0;
                    if (position != 3'd0) begin
                        fine_next = fine_kept | (7'd1 << (position - 3'd1));
                        position_next = position - 3'd1;
                    end else begin
                        // The search leaves the target between F and F + 1, so the first
                        // move of tracking counts as a reversal whichever way it goes.
                        state_next = TRACK;
                        fine_next = fine_kept;
                        bracketed_next = 1'b1;
                        carried_next = 2'b00;
                    end
                end

            // Move F by one for each agreeing pair of decisions
            TRACK:
                if (timer == 3'd2) begin
                    first_next = late8;
                end else if (timer == 3'd3) begin
                    timer_next = 3'd0;
                    coarse_next = track_coarse;
                    fine_next = track_fine;
                    if (moved) moved_down_next = want_down;
                    bracketed_next = 1'b0;
                    carried_next = {carried_last, carry};
                    if ((reversal || split) && !carry && carried == 2'b00)
                        lock_next = 1'b1;
                end

            default: state_next = FILL;
        endcase
    end

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            state <= FILL;
            timer <= 3'd0;
            coarse <= 7'd1;
            fine <= F_START;
            low <= 8'd0;
            high <= 8'd128;
            position <= 3'd6;
            first <= 1'b0;
            moved_down <= 1'b1;
            bracketed <= 1'b0;
            carried <= 2'b00;
            VERN <= '0;
            LOCK <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            coarse <= coarse_next;
            fine <= fine_next;
            low <= low_next;
            high <= high_next;
            position <= position_next;
            first <= first_next;
            moved_down <= moved_down_next;
            bracketed <= bracketed_next;
            carried <= carried_next;
            VERN <= spread(fine_next[2:0]);
            LOCK <= lock_next;
        end

    assign COARSE = coarse;
    assign FINE = fine[6:3];

endmodule
