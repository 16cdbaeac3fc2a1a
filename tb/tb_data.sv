// ----------------------------------------------------------------------------
// tb_data.sv  Data path against expected d vectors, cycle by cycle
// ----------------------------------------------------------------------------
module tb_data;
    timeunit 1ps;
    timeprecision 1ps;

    localparam int          HALF_PERIOD   = 250;
    localparam int          MAX_CYCLES    = 16384;
    localparam int          MAX_WORDS     = 4096;
    localparam int          MAX_WRITES    = 64;
    localparam int          RESET_CYCLES  = 6;
    localparam int          SHOWN         = 10;
    localparam logic [23:0] IDLE_D        = 24'h0FF000;

    // The synchroniser releases the logic on the third clk edge after rst_n
    // rises, and expected.hex holds d from that edge (cycle 0) on.
    localparam int RELEASE_EDGES = 3;

    logic clk = 1'b0;
    always #HALF_PERIOD clk = ~clk;

    // ---------------------------------------------------------------- lane logic
    logic        rst_n, word_clk, reg_write, cmp_clk, chop, done, fail;
    logic [31:0] word;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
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
        .cmp       (4'b0000),
        .done      (done),
        .fail      (fail)
    );

    // ---------------------------------------------------------------- vectors
    logic [31:0] words [0:MAX_WORDS-1];
    logic [23:0] expected [0:MAX_CYCLES-1];
    integer      write_cycle [0:MAX_WRITES-1];
    integer      write_addr [0:MAX_WRITES-1];
    integer      write_data [0:MAX_WRITES-1];
    integer      write_count;
    integer      cycles;

    task automatic read_writes();
        integer file, fields, cycle, addr, data;
        write_count = 0;
        file = $fopen("writes.txt", "r");
        if (file == 0) $fatal(1, "writes.txt is missing");
        fields = $fscanf(file, "%d %d %d\n", cycle, addr, data);
        while (fields == 3 && write_count < MAX_WRITES) begin
            write_cycle[write_count] = cycle;
            write_addr[write_count]  = addr;
            write_data[write_count]  = data;
            write_count = write_count + 1;
            fields = $fscanf(file, "%d %d %d\n", cycle, addr, data);
        end
        if (fields != -1) $fatal(1, "writes.txt: line %0d is not 'cycle addr data'", write_count + 1);
        $fclose(file);
    endtask

    // ---------------------------------------------------------------- user words
    // A new word follows each rising word_clk, as a word source clocked by it would.
    integer word_index = 0;

    always @(posedge word_clk) begin
        word_index = word_index + 1;
        word <= words[word_index];
    end

    // ---------------------------------------------------------------- run
    integer checks = 0;
    integer failures = 0;

    task automatic expect_d(input integer cycle, input logic [23:0] want);
        checks = checks + 1;
        if (d !== want) begin
            failures = failures + 1;
            if (failures <= SHOWN) $display("FAIL cycle %0d: d = %06h, expected %06h", cycle, d, want);
        end
    endtask

    task automatic expect_word_clk(input integer cycle);
        logic want;
        want = (cycle % 4 == 1) || (cycle % 4 == 2);
        checks = checks + 1;
        if (word_clk !== want) begin
            failures = failures + 1;
            if (failures <= SHOWN) $display("FAIL cycle %0d: word_clk = %b, expected %b", cycle, word_clk, want);
        end
    endtask

    initial begin
        integer next_write;
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "+cycles=N is missing");
        if (cycles > MAX_CYCLES) $fatal(1, "+cycles=%0d exceeds %0d", cycles, MAX_CYCLES);
        $readmemh("words.hex", words);
        $readmemh("expected.hex", expected, 0, cycles - 1);
        read_writes();

        rst_n     = 1'b0;
        reg_write = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        word      = words[0];
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        // compare after each edge, then set up the write for the next one
        next_write = 0;
        for (int cycle = 1 - RELEASE_EDGES; cycle < cycles; cycle++) begin
            @(negedge clk);
            if (cycle < 0) begin
                expect_d(cycle, IDLE_D);
            end else begin
                expect_d(cycle, expected[cycle]);
                expect_word_clk(cycle);
            end
            reg_write = 1'b0;
            if (next_write < write_count && write_cycle[next_write] == cycle + 1) begin
                reg_write  = 1'b1;
                reg_addr   = 5'(write_addr[next_write]);
                reg_wdata  = 16'(write_data[next_write]);
                next_write = next_write + 1;
            end
        end
        if (next_write != write_count) begin
            failures = failures + 1;
            $display("FAIL %0d of %0d register writes were not made", write_count - next_write, write_count);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
