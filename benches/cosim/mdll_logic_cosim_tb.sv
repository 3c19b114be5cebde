//------------------------------------------------------------------------------
// mdll_logic_cosim_tb.sv   mdll_logic_cosim against an ideal core
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// REF rises at 10 ns and every 20 ns after, and REFD follows it only while
// the EN pin is high, as refrx does. The ring of an ideal core locks at
// once: WRAP pulses for 1 ns at each falling edge of REF while RINGEN and
// CNTRSTN are high, and the flags and the window comparators stay low, so
// every cycle in INJECT is clean.
module mdll_logic_cosim_tb;

    logic        ref_clock = 1'b0;
    logic        wrap = 1'b0;
    logic [5:0]  core_in;
    logic [22:0] core_out;
    real         stop_ns;

    mdll_logic_cosim wrapper (
        .core_in  (core_in),
        .core_out (core_out)
    );

    assign core_in = {ref_clock & core_out[22], wrap, 4'b0};

    always @(negedge ref_clock) begin
        if (core_out[21] && core_out[20]) begin
            wrap = 1'b1;
            #1 wrap = 1'b0;
        end
    end

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            stop_ns = 1200.0;
        #10 ref_clock = 1'b1;
        forever #10 ref_clock = ~ref_clock;
    end

    initial begin
        #(stop_ns);
        $finish;
    end

    // pins
    always @(core_out[22]) $display("tb: EN %b at %.3f ns", core_out[22], $realtime);
    always @(core_out[21]) $display("tb: RINGEN %b at %.3f ns", core_out[21], $realtime);
    always @(core_out[19]) $display("tb: PDRSTN %b at %.3f ns", core_out[19], $realtime);
    always @(core_out[18]) $display("tb: INJEN %b at %.3f ns", core_out[18], $realtime);
    always @(core_out[13:11]) $display("tb: B %0d at %.3f ns", core_out[13:11], $realtime);
    always @(core_out[8]) $display("tb: PUMPEN %b at %.3f ns", core_out[8], $realtime);
    always @(core_out[7]) $display("tb: PRESET %b at %.3f ns", core_out[7], $realtime);
    always @(core_out[6]) $display("tb: HOLD %b at %.3f ns", core_out[6], $realtime);
    always @(core_out[5]) $display("tb: OUTEN %b at %.3f ns", core_out[5], $realtime);

endmodule
