`timescale 1ns/1ps

// Bugtick logic for co-simulation
module bugtick_logic (
    input  wire  [9:0]  in,
    output wire  [28:0] out
);

    wire [6:0] coarse;
    wire [3:0] fine;
    wire [8:1] vern;
    wire [6:0] therm;
    wire       set_q, rst_q, lock;

    bugtick_ctrl ctrl (
        .CLK(in[9]),
        .PD(in[8]),
        .SLOW(in[7]),
        .EDGE4(in[1]),
        .EDGE8(in[0]),
        .COARSE(coarse),
        .FINE(fine),
        .VERN(vern),
        .LOCK(lock)
    );

    bugtick_seq seq (
        .CLK(in[9]),
        .PD(in[8]),
        .LOCK(lock),
        .START(in[6]),
        .MATCH(in[5]),
        .CODE(in[4:2]),
        .SET_Q(set_q),
        .RST_Q(rst_q),
        .THERM(therm)
    );

    assign out = {coarse, fine, vern, therm, set_q, rst_q, lock};

endmodule
