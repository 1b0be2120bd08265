`timescale 1ns/1ps

// Wake bench frames
module bugtick_wake_frames (
    input  wire [9:0]  in,
    output wire [31:0] out,
    output wire        enable4
);

    localparam int FRAMES = 12;

    wire clk = in[9];
    wire pd = in[8];
    wire lock = out[0];

    logic       running;
    logic [4:0] cycle;
    logic       start, match;
    logic [2:0] code;

    // Keep the product logic as it is, with the frames in place of START, MATCH and CODE
    bugtick_logic logic_block (
        .in({in[9:7], start, match, code, in[1:0]}),
        .out(out),
        .enable4(enable4)
    );

    // Count cycles from the first rising CLK that samples LOCK high, and stop after the last frame
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            running <= 1'b0;
            cycle <= 5'd0;
        end else if (!running) begin
            running <= lock;
        end else if (cycle != 5'(2 * FRAMES)) begin
            cycle <= cycle + 5'd1;
        end

    // Raise START in a frame's first cycle and MATCH in its second
    wire [3:0] frame = cycle[4:1];
    wire [2:0] order = cycle[3:1];
    wire       sending = running && cycle < 5'(2 * FRAMES);

    assign start = sending && !cycle[0];
    assign match = sending && cycle[0];

    // Send the eight codes in order, then the wrap 7 to 0 and the pairs 4 to 0 and 0 to 7
    always_comb
        case (frame)
            4'd8:    code = 3'd0;
            4'd9:    code = 3'd4;
            4'd10:   code = 3'd0;
            4'd11:   code = 3'd7;
            default: code = order;
        endcase

endmodule
