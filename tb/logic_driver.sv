// ----------------------------------------------------------------------------
// logic_driver.sv  Reset, register access and bring-up checks
// ----------------------------------------------------------------------------
module logic_driver (
    input  logic        clk,
    output logic        rst_n,
    output logic [4:0]  reg_addr,
    output logic [15:0] reg_wdata,
    output logic        reg_write,
    input  logic [15:0] reg_rdata,
    input  logic        word_clk,
    input  logic        cmp_clk,
    input  logic        chop,
    input  logic        done,
    input  logic        fail,
    input  logic [27:0] dcc
);
    timeunit 1ps;
    timeprecision 1ps;

    localparam int ADDR_STATUS  = 16;
    localparam int ADDR_CODES0  = 17;
    localparam int ADDR_TIME    = 21;
    localparam int ADDR_RESTART = 22;

    // Inputs change 10 ps after the falling clk edge, after the monitors below
    // have sampled that edge, so a count never races a register write.
    localparam int AFTER_EDGE = 10;

    integer checks   = 0;
    integer failures = 0;

    // ---------------------------------------------------------------- monitors
    logic   word_clk_seen = 1'b0;
    logic   cmp_clk_seen  = 1'b0;
    integer word_clocks   = 0;
    integer strobes       = 0;
    integer end_time      = -1;

    always @(negedge clk) begin
        if (word_clk === 1'b1 && word_clk_seen === 1'b0) word_clocks = word_clocks + 1;
        if (cmp_clk === 1'b1 && cmp_clk_seen === 1'b0)   strobes = strobes + 1;
        word_clk_seen = word_clk;
        cmp_clk_seen  = cmp_clk;
        if ((done === 1'b1 || fail === 1'b1) && end_time < 0) end_time = word_clocks;
    end

    initial begin
        rst_n     = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
    end

    // ---------------------------------------------------------------- checks
    task automatic expect_equal(input integer got, input integer want, input string label);
        checks = checks + 1;
        if (got !== want) begin
            failures = failures + 1;
            $display("FAIL %s: got %0d, expected %0d at %0t", label, got, want, $time);
        end
    endtask

    task automatic expect_true(input logic condition, input string label);
        checks = checks + 1;
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s at %0t", label, $time);
        end
    endtask

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

    // ---------------------------------------------------------------- timer
    task automatic start_timer();
        word_clocks = 0;
        strobes     = 0;
        end_time    = -1;
    endtask

    // ---------------------------------------------------------------- reset
    task automatic reset_lane(input integer cycles);
        @(negedge clk);
        #AFTER_EDGE;
        rst_n     = 1'b0;
        reg_write = 1'b0;
        repeat (cycles) @(negedge clk);
        #AFTER_EDGE;
        rst_n = 1'b1;
        start_timer();
    endtask

    // ---------------------------------------------------------------- registers
    // Writes are ignored until the reset synchroniser has released the logic.
    task automatic idle(input integer cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic write_reg(input integer addr, input integer data);
        @(negedge clk);
        #AFTER_EDGE;
        reg_addr  = 5'(addr);
        reg_wdata = 16'(data);
        reg_write = 1'b1;
        @(negedge clk);
        #AFTER_EDGE;
        reg_write = 1'b0;
        // a restart takes effect on the clk edge after its write
        if (addr == ADDR_RESTART && data[0]) begin
            @(negedge clk);
            #AFTER_EDGE;
            start_timer();
        end
    endtask

    task automatic read_reg(input integer addr, output integer data);
        @(negedge clk);
        #AFTER_EDGE;
        reg_addr = 5'(addr);
        #AFTER_EDGE;
        data = reg_rdata;
    endtask

    // ---------------------------------------------------------------- bring-up
    task automatic wait_end(input integer limit_cycles);
        integer cycles;
        cycles = 0;
        while (end_time < 0 && cycles < limit_cycles) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        #AFTER_EDGE;
        expect_true(end_time >= 0, "bring-up ended within the bench's limit");
    endtask

    // The loaded code is the rounded mean of the two chopped codes, and
    // the mean lies within one code of the phase's true target.
    task automatic check_phase(input integer phase, input integer want_chop0, input integer want_chop1,
                               input integer tolerance, input real target);
        integer value, chop0, chop1, loaded;
        read_reg(ADDR_CODES0 + phase, value);
        chop0  = value & 8'h7F;
        chop1  = (value >> 8) & 8'h7F;
        loaded = (dcc >> (7 * phase)) & 8'h7F;
        expect_true(chop0 >= want_chop0 - tolerance && chop0 <= want_chop0 + tolerance,
                    $sformatf("phase %0d code with chop 0 is %0d, expected %0d", phase, chop0, want_chop0));
        expect_true(chop1 >= want_chop1 - tolerance && chop1 <= want_chop1 + tolerance,
                    $sformatf("phase %0d code with chop 1 is %0d, expected %0d", phase, chop1, want_chop1));
        expect_equal(loaded, (chop0 + chop1 + 1) >> 1, $sformatf("phase %0d loaded mean", phase));
        expect_true($itor(loaded) >= target - 1.0 && $itor(loaded) <= target + 1.0,
                    $sformatf("phase %0d loaded %0d within one code of %0.2f", phase, loaded, target));
    endtask

    task automatic check_status(input integer want_done, input integer want_fail, input integer want_flags);
        integer value;
        read_reg(ADDR_STATUS, value);
        expect_equal(done, want_done, "done output");
        expect_equal(fail, want_fail, "fail output");
        expect_equal(value & 1, want_done, "status done");
        expect_equal((value >> 1) & 1, want_fail, "status fail");
        expect_equal((value >> 2) & 4'hF, want_flags, "status range flags");
        expect_equal((value >> 6) & 1, 0, "status busy after the end");
    endtask

    task automatic check_time();
        integer value;
        read_reg(ADDR_TIME, value);
        expect_equal(value, end_time, "bring-up time against the word clocks counted");
    endtask

    task automatic check_quiet(input integer cycles);
        repeat (cycles) begin
            @(negedge clk);
            expect_true(chop === 1'b0 && cmp_clk === 1'b0, "chop and cmp_clk low after bring-up");
        end
    endtask

endmodule
