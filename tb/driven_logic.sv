// ----------------------------------------------------------------------------
// driven_logic.sv  Lane logic with its register and reset driver
// ----------------------------------------------------------------------------
module driven_logic (
    input  logic        clk,
    input  logic [3:0]  cmp,
    output logic        rst_n,
    output logic        word_clk,
    output logic        reg_write,
    output logic        cmp_clk,
    output logic        chop,
    output logic        done,
    output logic        fail,
    output logic [23:0] d,
    output logic [1:0]  psel,
    output logic [6:0]  dcc0,
    output logic [6:0]  dcc1,
    output logic [6:0]  dcc2,
    output logic [6:0]  dcc3
);
    timeunit 1ps;
    timeprecision 1fs;

    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;

    tx_logic u_logic (
        .clk       (clk),
        .rst_n     (rst_n),
        .word      (32'h0),
        .word_clk  (word_clk),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .d         (d),
        .psel      (psel),
        .dcc0      (dcc0),
        .dcc1      (dcc1),
        .dcc2      (dcc2),
        .dcc3      (dcc3),
        .cmp_clk   (cmp_clk),
        .chop      (chop),
        .cmp       (cmp),
        .done      (done),
        .fail      (fail)
    );

    logic_driver u_driver (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .word_clk  (word_clk),
        .cmp_clk   (cmp_clk),
        .chop      (chop),
        .done      (done),
        .fail      (fail),
        .dcc       ({dcc3, dcc2, dcc1, dcc0})
    );
endmodule
