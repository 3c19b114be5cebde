//------------------------------------------------------------------------------
// mdll_sync.sv   two-flop synchroniser
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mdll_sync #(
    parameter int WIDTH         = 1,
    parameter bit FIRST_ON_FALL = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    // first stage
    generate
        if (FIRST_ON_FALL) begin : fall
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n)
                    meta <= '0;
                else
                    meta <= d;
            end
        end else begin : rise
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    meta <= '0;
                else
                    meta <= d;
            end
        end
    endgenerate

    // second stage
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= meta;
    end

endmodule
