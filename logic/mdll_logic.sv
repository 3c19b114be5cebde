//------------------------------------------------------------------------------
// mdll_logic.sv   hohmdll control logic, top level
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mdll_logic (
    // APB3
    input  logic        PCLK,
    input  logic        PRESETn,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    // from mdll_core
    input  logic        REFD,
    input  logic        WRAP,
    input  logic        EARLY,
    input  logic        LATE,
    input  logic        VLO,
    input  logic        VHI,

    // to mdll_core
    output logic        EN,
    output logic        RINGEN,
    output logic        CNTRSTN,
    output logic        PDRSTN,
    output logic        INJEN,
    output logic        N3,
    output logic        N2,
    output logic        N1,
    output logic        N0,
    output logic        B2,
    output logic        B1,
    output logic        B0,
    output logic        ACQUP,
    output logic        ACQDN,
    output logic        PUMPEN,
    output logic        PRESET,
    output logic        HOLD,
    output logic        OUTEN,

    // to the clusters
    output logic        LOCK
);

    logic       refd_rst_n;
    logic       config_load;
    logic       pclk_enable;
    logic       sequencer_en;
    logic       cfg_enable;
    logic [3:0] cfg_n;
    logic       cfg_standby;
    logic       cfg_force_search;
    logic [5:0] cfg_lock_count;
    logic [3:0] cfg_loss_count;
    logic       cfg_override;
    logic [2:0] cfg_band;
    logic [9:0] wrap_gray;
    logic [9:0] wrap_gray_refd;
    logic [9:0] wrap_count;
    logic [3:0] flags;
    logic [3:0] n_code;
    logic [2:0] band_code;
    logic [3:0] state;
    logic [2:0] band;
    logic       search_fail;
    logic       sequencer_clock_enable;
    logic       refd_sequencer;

    mdll_reset_sync refd_reset (
        .clk      (REFD),
        .rst_n_in (PRESETn),
        .rst_n    (refd_rst_n)
    );

    //--------------------------------------------------------------------------
    // Registers
    //--------------------------------------------------------------------------
    mdll_apb registers (
        .pclk               (PCLK),
        .presetn            (PRESETn),
        .psel               (PSEL),
        .penable            (PENABLE),
        .pwrite             (PWRITE),
        .paddr              (PADDR),
        .pwdata             (PWDATA),
        .prdata             (PRDATA),
        .pready             (PREADY),
        .pslverr            (PSLVERR),
        .refd               (REFD),
        .refd_rst_n         (refd_rst_n),
        .config_load        (config_load),
        .pclk_enable        (pclk_enable),
        .cfg_enable         (cfg_enable),
        .cfg_n              (cfg_n),
        .cfg_standby        (cfg_standby),
        .cfg_force_search   (cfg_force_search),
        .cfg_lock_count     (cfg_lock_count),
        .cfg_loss_count     (cfg_loss_count),
        .cfg_override       (cfg_override),
        .cfg_band           (cfg_band),
        .status_locked      (LOCK),
        .status_search_fail (search_fail),
        .status_band        (band),
        .status_state       (state)
    );

    //--------------------------------------------------------------------------
    // Sequencer clock
    //--------------------------------------------------------------------------
    // The sequencer and the core input synchronisers stop in STANDBY and
    // SEARCH_FAIL once their outputs are settled. The configuration crossing
    // keeps the free REFD, so the write that ends a parked state opens the
    // gate for the cycle in which the sequencer takes it.
    mdll_clock_gate sequencer_gate (
        .clk    (REFD),
        .enable (sequencer_clock_enable),
        .gclk   (refd_sequencer)
    );

    //--------------------------------------------------------------------------
    // Core inputs
    //--------------------------------------------------------------------------
    mdll_wrap_counter wrap_counter (
        .wrap  (WRAP),
        .rst_n (refd_rst_n),
        .gray  (wrap_gray)
    );

    mdll_sync #(.WIDTH(10)) wrap_sync (
        .clk   (refd_sequencer),
        .rst_n (refd_rst_n),
        .d     (wrap_gray),
        .q     (wrap_gray_refd)
    );

    always_comb begin
        wrap_count[9] = wrap_gray_refd[9];
        for (int i = 8; i >= 0; i--)
            wrap_count[i] = wrap_count[i + 1] ^ wrap_gray_refd[i];
    end

    // The detector holds EARLY and LATE from just after a REF edge until the
    // next window opens, just before the next edge, so they are first taken
    // on the falling edge of REFD, clear of both.
    mdll_sync #(.WIDTH(2), .FIRST_ON_FALL(1'b1)) detector_sync (
        .clk   (refd_sequencer),
        .rst_n (refd_rst_n),
        .d     ({EARLY, LATE}),
        .q     (flags[3:2])
    );

    mdll_sync #(.WIDTH(2)) window_sync (
        .clk   (refd_sequencer),
        .rst_n (refd_rst_n),
        .d     ({VLO, VHI}),
        .q     (flags[1:0])
    );

    //--------------------------------------------------------------------------
    // Sequencer
    //--------------------------------------------------------------------------
    mdll_sequencer sequencer (
        .clk              (refd_sequencer),
        .rst_n            (refd_rst_n),
        .config_load      (config_load),
        .cfg_enable       (cfg_enable),
        .cfg_n            (cfg_n),
        .cfg_standby      (cfg_standby),
        .cfg_force_search (cfg_force_search),
        .cfg_lock_count   (cfg_lock_count),
        .cfg_loss_count   (cfg_loss_count),
        .cfg_override     (cfg_override),
        .cfg_band         (cfg_band),
        .wrap_count       (wrap_count),
        .early            (flags[3]),
        .late             (flags[2]),
        .vlo              (flags[1]),
        .vhi              (flags[0]),
        .en               (sequencer_en),
        .ringen           (RINGEN),
        .cntrstn          (CNTRSTN),
        .pdrstn           (PDRSTN),
        .injen            (INJEN),
        .n_code           (n_code),
        .band_code        (band_code),
        .acqup            (ACQUP),
        .acqdn            (ACQDN),
        .pumpen           (PUMPEN),
        .preset           (PRESET),
        .hold             (HOLD),
        .outen            (OUTEN),
        .lock             (LOCK),
        .state            (state),
        .band             (band),
        .search_fail      (search_fail),
        .clock_enable     (sequencer_clock_enable)
    );

    // EN rises with the enable write and falls once the sequencer has seen
    // the disable, so REFD runs for as long as the sequencer needs it.
    assign EN = pclk_enable | sequencer_en;

    assign {N3, N2, N1, N0} = n_code;
    assign {B2, B1, B0}     = band_code;

endmodule
