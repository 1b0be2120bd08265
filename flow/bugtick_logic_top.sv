`timescale 1ns/1ps

// Bugtick logic top
module bugtick_logic_top (
    input  wire       CLK,
    input  wire       PD,
    input  wire       SLOW,
    input  wire       START,
    input  wire       MATCH,
    input  wire [2:0] CODE,
    input  wire       EDGE4,
    input  wire       EDGE8,
    output wire [6:0] COARSE,
    output wire [5:0] FINE,
    output wire [8:1] VERN,
    output wire [6:0] THERM,
    output wire       SET_Q,
    output wire       RST_Q,
    output wire       CLR,
    output wire       LOCK,
    output wire       ENABLE4
);

    wire ready;

    // Wake reset, on VDD
    bugtick_wake wake (
        .CLK(CLK),
        .PD(PD),
        .READY(ready)
    );

    // Controller and sequencer, on VDDA
    bugtick_ctrl ctrl (
        .CLK(CLK),
        .RESET(!ready),
        .SLOW(SLOW),
        .EDGE4(EDGE4),
        .EDGE8(EDGE8),
        .COARSE(COARSE),
        .FINE(FINE),
        .VERN(VERN),
        .LOCK(LOCK),
        .ENABLE4(ENABLE4)
    );

    bugtick_seq seq (
        .CLK(CLK),
        .RESET(!ready),
        .LOCK(LOCK),
        .START(START),
        .MATCH(MATCH),
        .CODE(CODE),
        .SET_Q(SET_Q),
        .RST_Q(RST_Q),
        .CLR(CLR),
        .THERM(THERM)
    );

endmodule
