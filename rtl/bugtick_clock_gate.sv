`timescale 1ns/1ps

// Bugtick clock gate
module bugtick_clock_gate (
    input  wire CLK,
    input  wire ENABLE,
    output wire GATED
);

`ifdef SYNTHESIS
    // Use the kit's integrated gate so that timing checks its enable and the clock tree
    // passes through it
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(CLK),
        .GATE(ENABLE),
        .GCLK(GATED)
    );
`else
    // Hold the enable while CLK is high, so that GATED never glitches
    logic enable_held;

    always_latch
        if (!CLK) enable_held = ENABLE;

    assign GATED = CLK && enable_held;
`endif

endmodule
