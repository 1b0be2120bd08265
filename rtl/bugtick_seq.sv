`timescale 1ns/1ps

// Bugtick pulse sequencer
module bugtick_seq (
    input  wire        CLK,
    input  wire        RESET,
    input  wire        LOCK,
    input  wire        START,
    input  wire        MATCH,
    input  wire  [2:0] CODE,
    output logic       SET_Q,
    output wire        RST_Q,
    output wire        CLR,
    output logic [6:0] THERM
);

    logic reset_early, reset_pending, reset_late;

    // Launch the set, load the code and launch resets for codes 0 to 3. RST_Q is also
    // held high until LOCK so that the reset core keeps the latch cleared.
    always_ff @(posedge CLK or posedge RESET)
        if (RESET) begin
            SET_Q <= 1'b0;
            THERM <= 7'd0;
            reset_early <= 1'b1;
            reset_pending <= 1'b0;
        end else begin
            SET_Q <= START && LOCK;
            if (START && LOCK) THERM <= ~(7'h7f << CODE);
            reset_early <= !LOCK || (MATCH && !THERM[3]);
            reset_pending <= LOCK && MATCH && THERM[3];
        end

    // Launch resets for codes 4 to 7 half a cycle later
    always_ff @(negedge CLK or posedge RESET)
        if (RESET) reset_late <= 1'b0;
        else reset_late <= reset_pending;

    // The two reset flops switch on opposite edges, so the OR never glitches
    assign RST_Q = reset_early || reset_late;
    assign CLR = !LOCK;

endmodule
