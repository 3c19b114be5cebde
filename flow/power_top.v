//------------------------------------------------------------------------------
// power_top.v   routed mdll_logic with a switched VCD window
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module power_top (
    input         PCLK,
    input         PRESETn,
    input         PSEL,
    input         PENABLE,
    input         PWRITE,
    input  [7:0]  PADDR,
    input  [31:0] PWDATA,
    output [31:0] PRDATA,
    output        PREADY,
    output        PSLVERR,
    input         REFD,
    input         WRAP,
    input         EARLY,
    input         LATE,
    input         VLO,
    input         VHI,
    output        EN,
    output        RINGEN,
    output        CNTRSTN,
    output        PDRSTN,
    output        INJEN,
    output        N3,
    output        N2,
    output        N1,
    output        N0,
    output        B2,
    output        B1,
    output        B0,
    output        ACQUP,
    output        ACQDN,
    output        PUMPEN,
    output        PRESET,
    output        HOLD,
    output        OUTEN,
    output        LOCK,
    input         DUMP
);

    mdll_logic dut (
        .PCLK    (PCLK),
        .PRESETn (PRESETn),
        .PSEL    (PSEL),
        .PENABLE (PENABLE),
        .PWRITE  (PWRITE),
        .PADDR   (PADDR),
        .PWDATA  (PWDATA),
        .PRDATA  (PRDATA),
        .PREADY  (PREADY),
        .PSLVERR (PSLVERR),
        .REFD    (REFD),
        .WRAP    (WRAP),
        .EARLY   (EARLY),
        .LATE    (LATE),
        .VLO     (VLO),
        .VHI     (VHI),
        .EN      (EN),
        .RINGEN  (RINGEN),
        .CNTRSTN (CNTRSTN),
        .PDRSTN  (PDRSTN),
        .INJEN   (INJEN),
        .N3      (N3),
        .N2      (N2),
        .N1      (N1),
        .N0      (N0),
        .B2      (B2),
        .B1      (B1),
        .B0      (B0),
        .ACQUP   (ACQUP),
        .ACQDN   (ACQDN),
        .PUMPEN  (PUMPEN),
        .PRESET  (PRESET),
        .HOLD    (HOLD),
        .OUTEN   (OUTEN),
        .LOCK    (LOCK)
    );

    // The dump starts at the window and runs to the end of the simulation,
    // so the VCD spans exactly the window that OpenSTA averages over.
    reg [8*512-1:0] vcd_file;
    always @(posedge DUMP) begin
        if (!$value$plusargs("vcd=%s", vcd_file))
            $fatal(1, "power_top: no +vcd=FILE");
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
    end

endmodule
