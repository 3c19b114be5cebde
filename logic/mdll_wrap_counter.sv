//------------------------------------------------------------------------------
// mdll_wrap_counter.sv   Gray-coded count of WRAP pulses
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Clocked by WRAP itself. Only one bit changes a count, so REFD can sample the
// Gray word at any time and be off by one count at most.
module mdll_wrap_counter #(
    parameter int WIDTH = 10
) (
    input  logic             wrap,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    always_ff @(posedge wrap or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
