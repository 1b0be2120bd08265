// Frame source for the wake bench
`timescale 1ns/1ps

module bugtick_frames #(
  parameter int TRACK_CYCLES = 16,
  parameter int TAIL_CYCLES = 3
) (
  input  wire [1:0] in,   // {CLK, LOCK}
  output wire [5:0] out   // {START, MATCH, CODE[2:0], DONE}
);
  wire clk = in[1];
  wire lock = in[0];

  reg start = 1'b0;
  reg match = 1'b0;
  reg [2:0] code = 3'd0;
  reg done = 1'b0;
  integer count = 0;
  integer frame = 0;
  integer phase = 0;

  assign out = {start, match, code, done};

  // Count tracking cycles after LOCK, then eight two-cycle frames with codes 0 to 7
  // and one three-cycle frame with code 0 (the wrap), then raise DONE.
  always @(posedge clk) begin
    start <= 1'b0;
    match <= 1'b0;
    if (!lock) begin
      count <= 0;
    end else if (count < TRACK_CYCLES) begin
      count <= count + 1;
    end else if (frame < 9) begin
      case (phase)
        0: begin
          start <= 1'b1;
          code <= (frame < 8) ? frame[2:0] : 3'd0;
          phase <= (frame < 8) ? 2 : 1;
        end
        1: phase <= 2;
        default: begin
          match <= 1'b1;
          phase <= 0;
          frame <= frame + 1;
        end
      endcase
    end else begin
      count <= count + 1;
      if (count >= TRACK_CYCLES + TAIL_CYCLES)
        done <= 1'b1;
    end
  end
endmodule
