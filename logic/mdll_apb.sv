//------------------------------------------------------------------------------
// mdll_apb.sv   APB3 registers with handshake crossing to REFD
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mdll_apb (
    // APB3 slave on PCLK
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // REFD side
    input  logic        refd,
    input  logic        refd_rst_n,
    output logic        config_load,
    output logic        pclk_enable,
    output logic        cfg_enable,
    output logic [3:0]  cfg_n,
    output logic        cfg_standby,
    output logic        cfg_force_search,
    output logic [5:0]  cfg_lock_count,
    output logic [3:0]  cfg_loss_count,
    output logic        cfg_override,
    output logic [2:0]  cfg_band,
    input  logic        status_locked,
    input  logic        status_search_fail,
    input  logic [2:0]  status_band,
    input  logic [3:0]  status_state
);

    //--------------------------------------------------------------------------
    // Register map
    //--------------------------------------------------------------------------
    localparam logic [5:0] A_CTRL   = 6'h0;
    localparam logic [5:0] A_CFG    = 6'h1;
    localparam logic [5:0] A_STATUS = 6'h2;

    // enable, n, standby, force_search, lock_count, loss_count, override, band
    localparam logic [20:0] CONFIG_RESET = {1'b0, 4'd14, 1'b0, 1'b0, 6'd16, 4'd4, 1'b0, 3'd0};

    logic        ctrl_enable;
    logic [3:0]  ctrl_n;
    logic        ctrl_standby;
    logic [5:0]  cfg_lock_count_q;
    logic [3:0]  cfg_loss_count_q;
    logic        cfg_override_q;
    logic [2:0]  cfg_band_q;
    logic [8:0]  status_q;

    // The core's enable is asserted from the register itself, because refrx
    // gives no REFD while EN is low and the write would never cross to REFD.
    assign pclk_enable = ctrl_enable;

    //--------------------------------------------------------------------------
    // APB decode
    //--------------------------------------------------------------------------
    logic access;
    logic mapped;
    logic n_valid;
    logic counts_valid;
    logic write_error;
    logic error;
    logic write_fire;
    logic busy;
    logic pending;
    logic force_pending;

    logic        xfer_req;
    logic        xfer_ack;
    logic [20:0] xfer_word;

    assign access       = psel && penable;
    assign mapped       = paddr[1:0] == 2'b00
                          && (paddr[7:2] == A_CTRL || paddr[7:2] == A_CFG || paddr[7:2] == A_STATUS);
    assign n_valid      = pwdata[7:4] >= 4'd7 && pwdata[7:4] <= 4'd14;
    assign counts_valid = pwdata[5:0] != 6'd0 && pwdata[11:8] != 4'd0 && pwdata[11:8] <= 4'd8;
    assign write_error  = !mapped || paddr[7:2] == A_STATUS
                          || (paddr[7:2] == A_CTRL && !n_valid)
                          || (paddr[7:2] == A_CFG && !counts_valid);
    assign error        = pwrite ? write_error : !mapped;
    assign busy         = xfer_req != xfer_ack;

    // PREADY stays high: a write made while REFD is stopped must not hang the bus
    assign pready     = 1'b1;
    assign pslverr    = access && error;
    assign write_fire = access && pwrite && !error;

    always_comb begin
        prdata = '0;
        case (paddr[7:2])
            A_CTRL:   prdata = {23'd0, ctrl_standby, ctrl_n, 3'd0, ctrl_enable};
            A_CFG:    prdata = {12'd0, cfg_override_q, cfg_band_q, 4'd0, cfg_loss_count_q,
                                2'd0, cfg_lock_count_q};
            A_STATUS: prdata = {20'd0, status_q[8:5], 1'b0, status_q[4:2], 2'd0, status_q[1:0]};
            default:  prdata = '0;
        endcase
        if (!mapped)
            prdata = '0;
    end

    //--------------------------------------------------------------------------
    // Registers, clocked only when they load
    //--------------------------------------------------------------------------
    logic ctrl_write;
    logic cfg_write;
    logic transfer;
    logic pclk_ctrl;
    logic pclk_cfg;
    logic pclk_xfer;

    assign ctrl_write = write_fire && paddr[7:2] == A_CTRL;
    assign cfg_write  = write_fire && paddr[7:2] == A_CFG;
    assign transfer   = pending && !busy;

    mdll_clock_gate ctrl_gate (.clk(pclk), .enable(ctrl_write), .gclk(pclk_ctrl));
    mdll_clock_gate cfg_gate  (.clk(pclk), .enable(cfg_write),  .gclk(pclk_cfg));
    mdll_clock_gate xfer_gate (.clk(pclk), .enable(transfer),   .gclk(pclk_xfer));

    always_ff @(posedge pclk_ctrl or negedge presetn) begin
        if (!presetn) begin
            {ctrl_enable, ctrl_n, ctrl_standby} <= {1'b0, 4'd14, 1'b0};
        end else begin
            ctrl_enable  <= pwdata[0];
            ctrl_n       <= pwdata[7:4];
            ctrl_standby <= pwdata[8];
        end
    end

    always_ff @(posedge pclk_cfg or negedge presetn) begin
        if (!presetn) begin
            cfg_lock_count_q <= 6'd16;
            cfg_loss_count_q <= 4'd4;
            cfg_override_q   <= 1'b0;
            cfg_band_q       <= 3'd0;
        end else begin
            cfg_lock_count_q <= pwdata[5:0];
            cfg_loss_count_q <= pwdata[11:8];
            cfg_override_q   <= pwdata[19];
            cfg_band_q       <= pwdata[18:16];
        end
    end

    always_ff @(posedge pclk_xfer or negedge presetn) begin
        if (!presetn) begin
            xfer_word <= CONFIG_RESET;
            xfer_req  <= 1'b0;
        end else begin
            xfer_req  <= !xfer_req;
            xfer_word <= {ctrl_enable, ctrl_n, ctrl_standby, force_pending,
                          cfg_lock_count_q, cfg_loss_count_q, cfg_override_q, cfg_band_q};
        end
    end

    // Writes made while a transfer is crossing are sent together once it is
    // acknowledged, and a force-search among them is kept.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            pending       <= 1'b0;
            force_pending <= 1'b0;
        end else begin
            if (transfer) begin
                pending       <= 1'b0;
                force_pending <= 1'b0;
            end

            if (write_fire) begin
                pending <= 1'b1;
                if (ctrl_write && pwdata[9])
                    force_pending <= 1'b1;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Configuration crossing, PCLK to REFD
    //--------------------------------------------------------------------------
    // xfer_word is held until the acknowledge returns, so REFD takes it whole
    // once the request toggle has passed its synchroniser.
    // The request synchroniser and config_load keep the free REFD: they
    // carry the write that ends STANDBY.
    logic        req_refd;
    logic        ack_refd;
    logic        config_arrived;
    logic        refd_config;
    logic [20:0] config_word;

    mdll_sync req_sync (.clk(refd), .rst_n(refd_rst_n), .d(xfer_req), .q(req_refd));
    mdll_sync ack_sync (.clk(pclk), .rst_n(presetn),    .d(ack_refd), .q(xfer_ack));

    assign config_arrived = req_refd != ack_refd;

    mdll_clock_gate config_gate (.clk(refd), .enable(config_arrived), .gclk(refd_config));

    always_ff @(posedge refd or negedge refd_rst_n) begin
        if (!refd_rst_n)
            config_load <= 1'b0;
        else
            config_load <= config_arrived;
    end

    always_ff @(posedge refd_config or negedge refd_rst_n) begin
        if (!refd_rst_n) begin
            ack_refd    <= 1'b0;
            config_word <= CONFIG_RESET;
        end else begin
            ack_refd    <= req_refd;
            config_word <= xfer_word;
        end
    end

    assign {cfg_enable, cfg_n, cfg_standby, cfg_force_search, cfg_lock_count,
            cfg_loss_count, cfg_override, cfg_band} = config_word;

    //--------------------------------------------------------------------------
    // Status crossing, REFD to PCLK
    //--------------------------------------------------------------------------
    logic       status_req;
    logic       status_req_pclk;
    logic       status_ack;
    logic       status_ack_refd;
    logic [8:0] status_word;

    logic       status_send;
    logic       status_take;
    logic       refd_status;
    logic       pclk_status;

    mdll_sync status_req_sync (.clk(pclk), .rst_n(presetn),    .d(status_req), .q(status_req_pclk));
    mdll_sync status_ack_sync (.clk(refd), .rst_n(refd_rst_n), .d(status_ack), .q(status_ack_refd));

    assign status_send = status_req == status_ack_refd;
    assign status_take = status_req_pclk != status_ack;

    mdll_clock_gate status_send_gate (.clk(refd), .enable(status_send), .gclk(refd_status));
    mdll_clock_gate status_take_gate (.clk(pclk), .enable(status_take), .gclk(pclk_status));

    always_ff @(posedge refd_status or negedge refd_rst_n) begin
        if (!refd_rst_n) begin
            status_req  <= 1'b0;
            status_word <= '0;
        end else begin
            status_req  <= !status_req;
            status_word <= {status_state, status_band, status_search_fail, status_locked};
        end
    end

    always_ff @(posedge pclk_status or negedge presetn) begin
        if (!presetn) begin
            status_ack <= 1'b0;
            status_q   <= '0;
        end else begin
            status_ack <= status_req_pclk;
            status_q   <= status_word;
        end
    end

endmodule
