// ----------------------------------------------------------------------------
// logic_on_model.sv  Driven lane logic on the lane model
// ----------------------------------------------------------------------------
module logic_on_model (
    input  logic        checks_on,
    output logic        clk,
    output logic        rst_n,
    output logic        word_clk,
    output logic        reg_write,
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

    logic       cmp_clk, chop;
    logic [3:0] cmp;

    driven_logic u_ctrl (
        .clk       (clk),
        .cmp       (cmp),
        .rst_n     (rst_n),
        .word_clk  (word_clk),
        .reg_write (reg_write),
        .cmp_clk   (cmp_clk),
        .chop      (chop),
        .done      (done),
        .fail      (fail),
        .d         (d),
        .psel      (psel),
        .dcc0      (dcc0),
        .dcc1      (dcc1),
        .dcc2      (dcc2),
        .dcc3      (dcc3)
    );

    tx_model u_model (
        .ck_logic  (clk),
        .d         (d),
        .psel      (psel),
        .dcc0      (dcc0),
        .dcc1      (dcc1),
        .dcc2      (dcc2),
        .dcc3      (dcc3),
        .cmp_clk   (cmp_clk),
        .chop      (chop),
        .cmp       (cmp),
        .checks_on (checks_on)
    );
endmodule
