`timescale 1ns/1ps

// Bugtick logic for co-simulation
module bugtick_logic (
    input  wire [9:0]  in,
    output wire [31:0] out,

    // Kept out of the vector, since d_cosim's Icarus shim takes at most 32 bits a port
    output wire        enable4
);

    wire       clk = in[9];
    wire       pd = in[8];
    wire       slow = in[7];
    wire       start = in[6];
    wire       match = in[5];
    wire [2:0] code = in[4:2];
    wire       edge4 = in[1];
    wire       edge8 = in[0];

    wire       ready;
    wire [6:0] coarse;
    wire [5:0] fine;
    wire [8:1] vern;
    wire [6:0] therm;
    wire       set_q, rst_q, clr, lock;

    bugtick_wake wake (
        .CLK(clk),
        .PD(pd),
        .READY(ready)
    );

    bugtick_ctrl ctrl (
        .CLK(clk),
        .RESET(!ready),
        .SLOW(slow),
        .EDGE4(edge4),
        .EDGE8(edge8),
        .COARSE(coarse),
        .FINE(fine),
        .VERN(vern),
        .LOCK(lock),
        .ENABLE4(enable4)
    );

    bugtick_seq seq (
        .CLK(clk),
        .RESET(!ready),
        .LOCK(lock),
        .START(start),
        .MATCH(match),
        .CODE(code),
        .SET_Q(set_q),
        .RST_Q(rst_q),
        .CLR(clr),
        .THERM(therm)
    );

    assign out = {coarse, fine, vern, therm, set_q, rst_q, clr, lock};

endmodule
