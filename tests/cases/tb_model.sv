`timescale 1ns/1ps

// Known-answer testbench of the line model
module tb_model;

    localparam real PERIOD = 81.38;
    localparam real OFFSET = 2.0;

    logic clk = 1'b0, pd = 1'b1, slow = 1'b0;
    logic [6:0] coarse = 7'd0;
    logic [5:0] fine = 6'd0;
    logic [8:1] vern = '0;
    wire edge4, edge8, edge4_chop, edge8_chop;
    wire [8:0] ph, ph_chop;

    bugtick_line line (.CLK(clk), .PD(pd), .SLOW(slow), .COARSE(coarse), .FINE(fine), .VERN(vern),
                       .EDGE4(edge4), .EDGE8(edge8), .PH(ph));
    bugtick_line #(.OFFSET(OFFSET)) chopped (.CLK(clk), .PD(pd), .SLOW(slow), .COARSE(coarse),
                       .FINE(fine), .VERN(vern), .EDGE4(edge4_chop), .EDGE8(edge8_chop), .PH(ph_chop));

    int failures = 0;
    real rise0 = 0.0;

    always #(PERIOD / 2.0) clk = !clk;
    real delay_seen = 0.0;
    always @(posedge ph[0]) rise0 = $realtime;
    always @(posedge ph[8]) delay_seen = $realtime - rise0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $realtime, message);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Apply a code and wait for its decisions to settle
    task automatic apply(input int c, input int f, input logic [8:1] v);
        coarse = 7'(c);
        fine = 6'(f);
        vern = v;
        repeat (4) @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    initial begin
        real expected, measured;
        logic first;

        // Wake the line
        #100 pd = 1'b0;
        #300;

        // Check the line's delay against its equation
        apply(20, 10, 8'b0001_0001);
        expected = 8 * (6.06 + 0.122 * 20 + 0.023 * 10) + 2 * 0.023;
        measured = delay_seen;
        $display("delay at coarse 20, fine 10, two vernier units: %.4f ns, equation %.4f ns", measured, expected);
        if (magnitude(measured - expected) > 0.002) fail($sformatf("delay %.4f ns against %.4f ns", measured, expected));

        // Check that a code applied at a CLK edge already shapes that edge
        @(posedge clk);
        coarse <= 7'd25;
        fine <= 6'd0;
        vern <= '0;
        @(posedge ph[0]);
        @(posedge ph[8]);
        #0.01;
        expected = 8 * (6.06 + 0.122 * 25);
        measured = delay_seen;
        $display("delay of the edge that applied coarse 25: %.4f ns, equation %.4f ns", measured, expected);
        if (magnitude(measured - expected) > 0.002)
            fail($sformatf("the edge that applied a code took %.4f ns against %.4f ns", measured, expected));

        // Read a short line early and a long line late, on U8 and U4
        apply(30, 0, '0);
        $display("coarse 30: EDGE8 %b EDGE4 %b", edge8, edge4);
        if (edge8 !== 1'b0 || edge4 !== 1'b0) fail("a line shorter than T does not read early");
        apply(37, 0, '0);
        $display("coarse 37: EDGE8 %b EDGE4 %b", edge8, edge4);
        if (edge8 !== 1'b1 || edge4 !== 1'b1) fail("a line longer than T does not read late");

        // Alternate the decision inside the chopped offset, and hold it outside
        apply(34, 0, '0);
        first = edge8_chop;
        @(posedge clk);
        #(PERIOD / 4.0);
        $display("coarse 34 with a %.1f ns offset: EDGE8 %b then %b", OFFSET, first, edge8_chop);
        if (first === edge8_chop) fail("decisions inside the offset band do not alternate");
        apply(40, 0, '0);
        first = edge8_chop;
        @(posedge clk);
        #(PERIOD / 4.0);
        if (first !== 1'b1 || edge8_chop !== 1'b1) fail("decisions outside the offset band alternate");

        // Hold the decisions low in power-down
        pd = 1'b1;
        #(2 * PERIOD);
        if (edge8 !== 1'b0 || edge4 !== 1'b0) fail("EDGE is not low in power-down");

        $display("failures = %0d", failures);
        if (failures == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end

endmodule
