// ----------------------------------------------------------------------------
// tb_reset.sv  Unknown and random inputs through reset, unknown outputs after
// ----------------------------------------------------------------------------
module tb_reset;
    timeunit 1ps;
    timeprecision 1ps;

    localparam int HALF_PERIOD  = 250;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES   = 3000;
    localparam int ADDRESSES    = 32;
    localparam int PORT_BITS    = 59;

    logic clk = 1'b0;
    always #HALF_PERIOD clk = ~clk;

    // ---------------------------------------------------------------- lane logic
    logic        rst_n, reg_write;
    logic [31:0] word;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [3:0]  cmp;
    logic        word_clk, cmp_clk, chop, done, fail;
    logic [15:0] reg_rdata;
    logic [23:0] d;
    logic [1:0]  psel;
    logic [6:0]  dcc0, dcc1, dcc2, dcc3;

    tx_logic u_logic (
        .clk       (clk),
        .rst_n     (rst_n),
        .word      (word),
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

    // ---------------------------------------------------------------- unknown bits
    // Each output bit, and each read-data bit of each address, counts once
    // however often it is seen unknown.
    logic [PORT_BITS-1:0] port_bits;
    logic [PORT_BITS-1:0] port_unknown = '0;
    logic [15:0]          read_unknown [0:ADDRESSES-1];
    integer               samples = 0;

    assign port_bits = {word_clk, d, psel, dcc3, dcc2, dcc1, dcc0, cmp_clk, chop, done, fail};

    initial for (int addr = 0; addr < ADDRESSES; addr++) read_unknown[addr] = '0;

    task automatic sample(input logic with_read);
        samples = samples + 1;
        for (int position = 0; position < PORT_BITS; position++) begin
            if (port_bits[position] !== 1'b0 && port_bits[position] !== 1'b1) port_unknown[position] = 1'b1;
        end
        if (with_read) begin
            for (int position = 0; position < 16; position++) begin
                if (reg_rdata[position] !== 1'b0 && reg_rdata[position] !== 1'b1)
                    read_unknown[reg_addr][position] = 1'b1;
            end
        end
    endtask

    // ---------------------------------------------------------------- known inputs
    // After the release the inputs are known but random, with no register write.
    task automatic run_after_release();
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk);
            sample(1'b1);
            #10;
            reg_addr  = 5'((reg_addr + 1) % ADDRESSES);
            reg_wdata = 16'($urandom);
            word      = $urandom;
            cmp       = 4'($urandom);
        end
    endtask

    initial begin
        integer unknown;

        // first reset with every input unknown, asserted between clk edges
        rst_n     = 1'bx;
        reg_write = 1'bx;
        reg_addr  = 'x;
        reg_wdata = 'x;
        word      = 'x;
        cmp       = 'x;
        #1130;
        rst_n = 1'b0;
        #10;
        sample(1'b0);
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample(1'b0);
        end
        #10;
        rst_n     = 1'b1;
        reg_write = 1'b0;
        reg_addr  = '0;
        reg_wdata = 16'($urandom);
        word      = $urandom;
        cmp       = 4'($urandom);
        run_after_release();

        // second reset in operation with random inputs, register writes included
        #77;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample(1'b1);
            #10;
            reg_write = 1'($urandom);
            reg_addr  = 5'($urandom);
            reg_wdata = 16'($urandom);
            word      = $urandom;
            cmp       = 4'($urandom);
        end
        rst_n     = 1'b1;
        reg_write = 1'b0;
        run_after_release();

        unknown = 0;
        for (int position = 0; position < PORT_BITS; position++) unknown = unknown + port_unknown[position];
        for (int addr = 0; addr < ADDRESSES; addr++) begin
            for (int position = 0; position < 16; position++) unknown = unknown + read_unknown[addr][position];
        end
        if (port_unknown != 0) $display("unknown output bits: %b", port_unknown);
        $display("reset_unknown_bits = %0d", unknown);
        $display("reset_samples = %0d", samples);
        $finish;
    end

endmodule
