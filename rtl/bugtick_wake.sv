`timescale 1ns/1ps

// Bugtick wake reset
module bugtick_wake (
    input  wire  CLK,
    input  wire  PD,
    output logic READY
);

    // Gate the clock in power-down. The gate's output idles high, and its flops take
    // its falling edge (the rising edge of CLK), so PD falling never makes a clock edge.
    wire clock_gated = !(CLK || PD);

    // Count four rising edges of CLK, then release the logic on VDDA
    logic [1:0] count;

    always_ff @(negedge clock_gated or posedge PD)
        if (PD) begin
            count <= 2'd0;
            READY <= 1'b0;
        end else if (!READY) begin
            count <= count + 2'd1;
            READY <= count == 2'd3;
        end

endmodule
