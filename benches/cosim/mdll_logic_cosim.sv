//------------------------------------------------------------------------------
// mdll_logic_cosim.sv   mdll_logic under d_cosim in the loop decks
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mdll_logic_cosim (
    input  logic [5:0]  core_in,
    output logic [22:0] core_out
);

    //--------------------------------------------------------------------------
    // Constants
    //--------------------------------------------------------------------------
    localparam logic [7:0] A_CTRL = 8'h00;

    localparam logic [3:0] S_RESET = 4'd0;
    localparam logic [3:0] S_FLL   = 4'd3;
    localparam logic [3:0] S_ALIGN = 4'd4;

    localparam logic [1:0] P_COUNT = 2'd1;
    localparam logic [1:0] P_PULSE = 2'd2;

    //--------------------------------------------------------------------------
    // Run settings
    //--------------------------------------------------------------------------
    string start_mode;
    int    band;
    int    ratio;
    int    en_assist;
    real   pclk_ns;
    real   reset_ns;
    real   config_ns;
    real   align_ns;
    real   standby_ns;
    real   wake_ns;
    real   fll_ns;
    real   acqup_ns;
    real   acqdn_ns;
    bit    settings_ok = 1'b1;

    task automatic read_settings();
        // ngspice's HSPICE mode reads name=word in sim_args as a parameter,
        // so the start mode is a flag and every other setting a number
        start_mode = $test$plusargs("cold") ? "cold" : $test$plusargs("fll") ? "fll" : "align";
        if (!$value$plusargs("band=%d", band))              band       = -1;
        if (!$value$plusargs("n=%d", ratio))                ratio      = 14;
        if (!$value$plusargs("en_assist=%d", en_assist))    en_assist  = 0;
        if (!$value$plusargs("pclk_ns=%f", pclk_ns))        pclk_ns    = 10.0;
        if (!$value$plusargs("reset_ns=%f", reset_ns))      reset_ns   = 2.0;
        if (!$value$plusargs("config_ns=%f", config_ns))    config_ns  = 10.0;
        if (!$value$plusargs("align_ns=%f", align_ns))      align_ns   = -1.0;
        if (!$value$plusargs("standby_ns=%f", standby_ns))  standby_ns = -1.0;
        if (!$value$plusargs("wake_ns=%f", wake_ns))        wake_ns    = -1.0;
        if (!$value$plusargs("fll_ns=%f", fll_ns))          fll_ns     = -1.0;
        if (!$value$plusargs("acqup_ns=%f", acqup_ns))      acqup_ns   = -1.0;
        if (!$value$plusargs("acqdn_ns=%f", acqdn_ns))      acqdn_ns   = -1.0;

        if (start_mode == "align" && (band < 0 || band > 7))
            fail($sformatf("start align needs +band=0..7, has %0d", band));
        if (start_mode == "align" && align_ns <= config_ns)
            fail("start align needs +align_ns after +config_ns");
        if (start_mode == "fll" && (band < 0 || band > 7))
            fail($sformatf("start fll needs +band=0..7, has %0d", band));
        if (start_mode == "fll" && fll_ns <= config_ns)
            fail("start fll needs +fll_ns after +config_ns");
        if (start_mode != "fll" && (acqup_ns >= 0 || acqdn_ns >= 0))
            fail("+acqup_ns and +acqdn_ns need start fll");
        if (acqup_ns >= 0 && acqup_ns <= fll_ns)
            fail("+acqup_ns must come after +fll_ns");
        if (acqdn_ns >= 0 && acqdn_ns <= fll_ns)
            fail("+acqdn_ns must come after +fll_ns");
        if (ratio < 7 || ratio > 14)
            fail($sformatf("N = %0d is outside 7 to 14", ratio));
        if (pclk_ns <= 0)
            fail("+pclk_ns must be positive");
        if (reset_ns < 0 || reset_ns >= config_ns)
            fail("+reset_ns must come before +config_ns");
        if (standby_ns >= 0 && standby_ns <= config_ns)
            fail("+standby_ns must come after +config_ns");
        if (wake_ns >= 0 && wake_ns <= standby_ns)
            fail("+wake_ns must come after +standby_ns");

        $display("mdll_logic_cosim: start %s, band %0d, N %0d, EN assist %0d, PCLK %.3f ns, config %.3f ns, align %.3f ns, standby %.3f ns, wake %.3f ns, fll %.3f ns, ACQUP %.3f ns, ACQDN %.3f ns",
                 start_mode, band, ratio, en_assist, pclk_ns, config_ns, align_ns, standby_ns,
                 wake_ns, fll_ns, acqup_ns, acqdn_ns);
    endtask

    // A failed setting or check is reported in the log and stops the scripted
    // steps that follow, and measure.loopbench refuses a run that reports one.
    task automatic fail(input string reason);
        $display("mdll_logic_cosim: error: %s", reason);
        settings_ok = 1'b0;
    endtask

    //--------------------------------------------------------------------------
    // Logic under test
    //--------------------------------------------------------------------------
    logic        pclk = 1'b0;
    logic        presetn;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    logic refd, wrap, early, late, vlo, vhi;
    logic en, ringen, cntrstn, pdrstn, injen, n3, n2, n1, n0, b2, b1, b0;
    logic acqup, acqdn, pumpen, preset, hold, outen, lock;

    assign {refd, wrap, early, late, vlo, vhi} = core_in;

    mdll_logic dut (
        .PCLK    (pclk),
        .PRESETn (presetn),
        .PSEL    (psel),
        .PENABLE (penable),
        .PWRITE  (pwrite),
        .PADDR   (paddr),
        .PWDATA  (pwdata),
        .PRDATA  (prdata),
        .PREADY  (pready),
        .PSLVERR (pslverr),
        .REFD    (refd),
        .WRAP    (wrap),
        .EARLY   (early),
        .LATE    (late),
        .VLO     (vlo),
        .VHI     (vhi),
        .EN      (en),
        .RINGEN  (ringen),
        .CNTRSTN (cntrstn),
        .PDRSTN  (pdrstn),
        .INJEN   (injen),
        .N3      (n3),
        .N2      (n2),
        .N1      (n1),
        .N0      (n0),
        .B2      (b2),
        .B1      (b1),
        .B0      (b0),
        .ACQUP   (acqup),
        .ACQDN   (acqdn),
        .PUMPEN  (pumpen),
        .PRESET  (preset),
        .HOLD    (hold),
        .OUTEN   (outen),
        .LOCK    (lock)
    );

    //--------------------------------------------------------------------------
    // Core enable assist
    //--------------------------------------------------------------------------
    // refrx stops REFD while EN is low, so a logic that raises EN from REFD
    // alone cannot start the core (doc/failures/loop-cosim-refd-enable.md).
    // With +en_assist=1 the EN pin is held high from time 0 until the
    // logic's own EN first rises, and REFD runs from the first REF edge.
    logic assist = 1'b0;

    always @(posedge en)
        assist = 1'b0;

    assign core_out = {en | assist, ringen, cntrstn, pdrstn, injen, n3, n2, n1, n0, b2, b1, b0,
                       acqup, acqdn, pumpen, preset, hold, outen, lock, dut.state};

    //--------------------------------------------------------------------------
    // APB
    //--------------------------------------------------------------------------
    // Setup on one rising edge, access on the next, PREADY always high
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        paddr   <= address;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        if (pslverr)
            fail($sformatf("write of %08h to %02h answered PSLVERR", data, address));
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
        $display("mdll_logic_cosim: wrote %08h to %02h at %.3f ns", data, address, $realtime);
    endtask

    function automatic logic [31:0] ctrl_word(input logic standby);
        return {23'd0, standby, 4'(ratio), 3'd0, 1'b1};
    endfunction

    //--------------------------------------------------------------------------
    // Aligned start
    //--------------------------------------------------------------------------
    // The sequencer can be placed in a state only while it is still in RESET
    // with the enable applied, which lasts three REFD cycles, and with REFD
    // low, so that no flop is clocked while the registers are written.
    task automatic check_placing(output bit ok);
        ok = 1'b0;
        if (dut.sequencer.state != S_RESET || !dut.sequencer.enable_q)
            fail($sformatf("at %.3f ns the sequencer is in state %0d with enable %b, not in RESET enabled",
                           $realtime, dut.sequencer.state, dut.sequencer.enable_q));
        else if (refd !== 1'b0)
            fail($sformatf("REFD is not low at %.3f ns", $realtime));
        else
            ok = 1'b1;
    endtask

    // The sequencer is placed in ALIGN as the frequency loop leaves it: band
    // set, timer at zero, the enable age past the window comparator's start,
    // no preset pending.
    task automatic enter_align();
        bit ok;
        check_placing(ok);
        if (ok) begin
            dut.sequencer.state    = S_ALIGN;
            dut.sequencer.timer    = '0;
            dut.sequencer.band     = 3'(band);
            dut.sequencer.en_age   = '1;
            dut.sequencer.preset_q = 1'b0;
            dut.sequencer.waking   = 1'b0;
            $display("mdll_logic_cosim: ALIGN with band %0d at %.3f ns", band, $realtime);
        end
    endtask

    //--------------------------------------------------------------------------
    // Frequency-loop start
    //--------------------------------------------------------------------------
    // The sequencer is placed in FLL as a band search leaves it once its
    // preset has settled: band set, first gate counting from zero, the enable
    // age past the window comparator's start, no preset, no earlier gate.
    // Every output then comes from the sequencer's own decode and registers.
    task automatic enter_fll();
        bit ok;
        check_placing(ok);
        if (ok) begin
            dut.sequencer.state         = S_FLL;
            dut.sequencer.phase         = P_COUNT;
            dut.sequencer.timer         = '0;
            dut.sequencer.band          = 3'(band);
            dut.sequencer.en_age        = '1;
            dut.sequencer.preset_q      = 1'b0;
            dut.sequencer.waking        = 1'b0;
            dut.sequencer.have_previous = 1'b0;
            dut.sequencer.placing       = 1'b0;
            dut.sequencer.edge_check    = 1'b0;
            dut.sequencer.band_choice   = 1'b0;
            dut.sequencer.pulse_count   = '0;
            dut.sequencer.gate_count    = 5'd1;
            dut.sequencer.count_start   = dut.sequencer.wrap_count;
            $display("mdll_logic_cosim: FLL with band %0d at %.3f ns", band, $realtime);
        end
    endtask

    // A train of one request, as the decision loads it on a rising edge of
    // REFD: the request pin rises on the falling edge that follows and falls
    // one cycle later. The gate must be counting, with REFD high.
    task automatic request(input logic down);
        if (dut.sequencer.state != S_FLL || dut.sequencer.phase != P_COUNT) begin
            fail($sformatf("at %.3f ns the sequencer is in state %0d, phase %0d, not counting a gate in FLL",
                           $realtime, dut.sequencer.state, dut.sequencer.phase));
        end else if (refd !== 1'b1) begin
            fail($sformatf("REFD is not high at %.3f ns", $realtime));
        end else begin
            dut.sequencer.phase           = P_PULSE;
            dut.sequencer.timer           = '0;
            dut.sequencer.pulse_count     = 7'd1;
            dut.sequencer.previous_pulses = 7'd1;
            dut.sequencer.pulse_down      = down;
            $display("mdll_logic_cosim: %s train of one at %.3f ns", down ? "ACQDN" : "ACQUP",
                     $realtime);
        end
    endtask

    //--------------------------------------------------------------------------
    // Scripted steps
    //--------------------------------------------------------------------------
    initial begin
        // PRESETn falls at time 0, so every flop is reset before the first edge
        presetn = 1'b0;
        read_settings();
        assist = en_assist != 0;
        fork
            forever #(pclk_ns / 2) pclk = ~pclk;

            // PRESETn is released on a falling PCLK edge, clear of the APB flops
            begin
                #(reset_ns);
                @(negedge pclk);
                presetn = 1'b1;
            end

            begin
                #(config_ns);
                if (settings_ok)
                    apb_write(A_CTRL, ctrl_word(1'b0));
            end

            if (start_mode == "align") begin
                #(align_ns);
                if (settings_ok)
                    enter_align();
            end

            if (start_mode == "fll") begin
                #(fll_ns);
                if (settings_ok)
                    enter_fll();
            end

            if (acqup_ns >= 0) begin
                #(acqup_ns);
                if (settings_ok)
                    request(1'b0);
            end

            if (acqdn_ns >= 0) begin
                #(acqdn_ns);
                if (settings_ok)
                    request(1'b1);
            end

            if (standby_ns >= 0) begin
                #(standby_ns);
                if (settings_ok)
                    apb_write(A_CTRL, ctrl_word(1'b1));
            end

            if (wake_ns >= 0) begin
                #(wake_ns);
                if (settings_ok)
                    apb_write(A_CTRL, ctrl_word(1'b0));
            end
        join_none
    end

    //--------------------------------------------------------------------------
    // State log
    //--------------------------------------------------------------------------
    always @(dut.state)
        $display("mdll_logic_cosim: state %0d at %.3f ns", dut.state, $realtime);

    always @(lock)
        $display("mdll_logic_cosim: LOCK %b at %.3f ns", lock, $realtime);

endmodule
