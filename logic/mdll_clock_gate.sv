//------------------------------------------------------------------------------
// mdll_clock_gate.sv   clock gate on the kit's latch cell
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The enable is taken by a latch that is open while clk is low, so gclk
// never carries a shortened pulse. Synthesis (Yosys and the stock flow
// define SYNTHESIS) places the kit's cell; simulators get the same latch and
// AND in behaviour, with blocking updates so that gclk moves in the same
// step as clk and before any flop's nonblocking update.
module mdll_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
`endif

endmodule
