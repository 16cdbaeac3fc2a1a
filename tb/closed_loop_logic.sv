`timescale 1ps/1fs
// ----------------------------------------------------------------------------
// closed_loop_logic.sv  Lane logic inside ngspice through d_cosim
// ----------------------------------------------------------------------------
// d_cosim reorders separate ports, so the logic meets the circuit through
// one input vector and one output vector.
module closed_loop_logic (
    input  logic [4:0]  pins_in,     // {cmp[3:0], clk}
    output logic [31:0] pins_out     // {fail, done, chop, cmp_clk, dcc3, dcc2, dcc1, dcc0}
);

    localparam int         RESET_CLOCKS = 4;
    localparam logic [4:0] FIRST_READ   = 5'd16;
    localparam logic [4:0] LAST_READ    = 5'd21;

    logic        clk;
    logic [3:0]  cmp;
    logic        rst_n = 1'b0;
    logic [4:0]  reg_addr = FIRST_READ;
    logic [15:0] reg_rdata;
    logic [6:0]  dcc0, dcc1, dcc2, dcc3;
    logic        cmp_clk, chop, done, fail;

    assign clk      = pins_in[0];
    assign cmp      = pins_in[4:1];
    assign pins_out = {fail, done, chop, cmp_clk, dcc3, dcc2, dcc1, dcc0};

    tx_logic u_logic (
        .clk       (clk),
        .rst_n     (rst_n),
        .word      (32'h0),
        .word_clk  (),
        .reg_addr  (reg_addr),
        .reg_wdata (16'h0),
        .reg_write (1'b0),
        .reg_rdata (reg_rdata),
        .d         (),
        .psel      (),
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

    // ---------------------------------------------------------------- reset
    int clocks = 0;

    always @(posedge clk) begin
        clocks <= clocks + 1;
        if (clocks == RESET_CLOCKS - 1) begin
            rst_n <= 1'b1;
            $display("closed_loop release %0.3f", $realtime);
            $display("closed_loop codes %0.3f %0d %0d %0d %0d", $realtime, dcc0, dcc1, dcc2, dcc3);
        end
    end

    // ---------------------------------------------------------------- trace
    // Every code change and strobe is printed with its time in ps, so that
    // each decision can be timed against the sense's settling.
    always @(dcc0 or dcc1 or dcc2 or dcc3)
        if (rst_n)
            $display("closed_loop codes %0.3f %0d %0d %0d %0d", $realtime, dcc0, dcc1, dcc2, dcc3);

    always @(posedge cmp_clk)
        $display("closed_loop strobe %0.3f %0d %0d %0d %0d %0d", $realtime, chop,
                 dcc0, dcc1, dcc2, dcc3);

    always @(posedge done)
        $display("closed_loop done %0.3f", $realtime);

    always @(posedge fail)
        $display("closed_loop fail %0.3f", $realtime);

    // ---------------------------------------------------------------- status read
    // After done or fail the read address steps through status, the four
    // code registers and the bring-up time, one per clk.
    always @(posedge clk) begin
        if ((done || fail) && reg_addr <= LAST_READ) begin
            $display("closed_loop register %0d %0d", reg_addr, reg_rdata);
            reg_addr <= reg_addr + 5'd1;
        end
    end

endmodule
