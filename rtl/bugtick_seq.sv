`timescale 1ns/1ps

// Bugtick pulse sequencer
module bugtick_seq (
    input  wire        CLK,
    input  wire        PD,
    input  wire        LOCK,
    input  wire        START,
    input  wire        MATCH,
    input  wire  [2:0] CODE,
    output logic       SET_Q,
    output wire        RST_Q,
    output logic [6:0] THERM
);

    logic [2:0] code;
    logic reset_rise, reset_late, reset_fall;

    // Launch set, early resets and hold the latch cleared until LOCK
    always_ff @(posedge CLK or posedge PD)
        if (PD) begin
            SET_Q <= 1'b0;
            code <= 3'd0;
            reset_rise <= 1'b1;
            reset_late <= 1'b0;
        end else begin
            SET_Q <= START && LOCK;
            if (START) code <= CODE;
            reset_rise <= !LOCK || (MATCH && !code[2]);
            reset_late <= LOCK && MATCH && code[2];
        end

    // Launch late resets and the thermometer code half a cycle on
    always_ff @(negedge CLK or posedge PD)
        if (PD) begin
            reset_fall <= 1'b0;
            THERM <= 7'd0;
        end else begin
            reset_fall <= reset_late;
            if (!LOCK)
                THERM <= 7'd0;
            else if (SET_Q)
                THERM <= 7'b1111111 >> (3'd7 - code);
        end

    // The two reset flops never switch on the same edge, so the OR is glitch free
    assign RST_Q = reset_rise || reset_fall;

endmodule
