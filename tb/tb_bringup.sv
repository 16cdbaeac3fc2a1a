// ----------------------------------------------------------------------------
// tb_bringup.sv  Bring-up against the comparator stand-in
// ----------------------------------------------------------------------------
module tb_bringup;
    timeunit 1ps;
    timeprecision 1ps;

    localparam int HALF_PERIOD    = 250;
    localparam int ADDR_FORCE     = 9;
    localparam int ADDR_CODE0     = 10;
    localparam int ADDR_SETTLE    = 14;
    localparam int ADDR_TIMEOUT   = 15;
    localparam int ADDR_RESTART   = 22;
    localparam int LIMIT_CYCLES   = 40000;
    localparam int QUIET_CYCLES   = 200;
    localparam int RELEASE_CYCLES = 4;
    localparam int FORCED_CODE    = 64;

    logic clk = 1'b0;
    always #HALF_PERIOD clk = ~clk;

    // ---------------------------------------------------------------- lane logic
    logic        rst_n, word_clk, reg_write, cmp_clk, chop, done, fail;
    logic [23:0] d;
    logic [1:0]  psel;
    logic [6:0]  dcc0, dcc1, dcc2, dcc3;
    logic [3:0]  cmp;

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

    cmp_standin u_standin (
        .clk          (clk),
        .dcc0         (dcc0),
        .dcc1         (dcc1),
        .dcc2         (dcc2),
        .dcc3         (dcc3),
        .cmp_clk      (cmp_clk),
        .chop         (chop),
        .search_start (u_ctrl.u_logic.u_bringup.begin_search),
        .cmp          (cmp)
    );

    // ---------------------------------------------------------------- case
    integer settle, timeout, timeout_end, restart, force_check, force_at;
    string  outcome;

    task automatic check_force();
        integer forced [0:3];
        logic [27:0] loaded;
        loaded = {dcc3, dcc2, dcc1, dcc0};
        forced[0] = 5;
        forced[1] = 50;
        forced[2] = 100;
        forced[3] = 127;
        for (int phase = 0; phase < 4; phase++) u_ctrl.u_driver.write_reg(ADDR_CODE0 + phase, forced[phase]);
        u_ctrl.u_driver.expect_equal({dcc3, dcc2, dcc1, dcc0}, loaded, "codes unforced after dcc_code writes");
        u_ctrl.u_driver.write_reg(ADDR_FORCE, 1);
        u_ctrl.u_driver.expect_equal(dcc0, forced[0], "forced dcc0");
        u_ctrl.u_driver.expect_equal(dcc1, forced[1], "forced dcc1");
        u_ctrl.u_driver.expect_equal(dcc2, forced[2], "forced dcc2");
        u_ctrl.u_driver.expect_equal(dcc3, forced[3], "forced dcc3");
        u_ctrl.u_driver.write_reg(ADDR_CODE0 + 2, 77);
        u_ctrl.u_driver.expect_equal(dcc2, 77, "forced dcc2 follows its register");
        u_ctrl.u_driver.write_reg(ADDR_FORCE, 0);
        u_ctrl.u_driver.expect_equal({dcc3, dcc2, dcc1, dcc0}, loaded, "loop codes back after dcc_force 0");
    endtask

    initial begin
        integer flags, flagged, result, forced_clock;
        settle      = 16;
        timeout     = 8192;
        restart     = 0;
        force_check = 0;
        force_at    = 0;
        outcome     = "done";
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("timeout=%d", timeout));
        timeout_end = timeout;
        void'($value$plusargs("timeout_end=%d", timeout_end));
        void'($value$plusargs("restart=%d", restart));
        void'($value$plusargs("force_check=%d", force_check));
        void'($value$plusargs("force_at=%d", force_at));
        void'($value$plusargs("outcome=%s", outcome));

        // settings, then a restart so that they hold from the first step
        u_ctrl.u_driver.reset_lane(8);
        if (restart != 0) begin
            u_ctrl.u_driver.idle(RELEASE_CYCLES);
            u_ctrl.u_driver.write_reg(ADDR_SETTLE, settle);
            u_ctrl.u_driver.write_reg(ADDR_TIMEOUT, timeout);
            u_ctrl.u_driver.write_reg(ADDR_RESTART, 1);
        end
        if (outcome == "forced") begin
            wait (u_ctrl.u_driver.word_clocks >= force_at);
            u_ctrl.u_driver.write_reg(ADDR_FORCE, 1);
            forced_clock = u_ctrl.u_driver.word_clocks;
        end
        u_ctrl.u_driver.wait_end(LIMIT_CYCLES);

        // outcome
        flags = 0;
        for (int phase = 0; phase < 4; phase++) begin
            result = u_standin.search_result(phase, 1'b0);
            if (result == 0 || result == 127) flags = flags | (1 << phase);
        end
        flagged = 0;
        if (outcome == "done") begin
            u_ctrl.u_driver.check_status(1, 0, 0);
            u_ctrl.u_driver.expect_equal(u_ctrl.u_driver.strobes, 14, "comparator strobes in two searches");
            for (int phase = 0; phase < 4; phase++) begin
                u_ctrl.u_driver.check_phase(phase, u_standin.search_result(phase, 1'b0),
                                     u_standin.search_result(phase, 1'b1), 0, u_standin.target[phase]);
            end
        end else if (outcome == "flag") begin
            u_ctrl.u_driver.expect_true(flags != 0, "the case holds a target out of range");
            u_ctrl.u_driver.check_status(0, 1, flags);
            u_ctrl.u_driver.expect_equal(u_ctrl.u_driver.strobes, 7, "comparator strobes before the flag");
            if (done === 1'b0 && fail === 1'b1 && u_ctrl.u_driver.failures == 0) flagged = 1;
        end else if (outcome == "forced") begin
            u_ctrl.u_driver.check_status(1, 0, 0);
            u_ctrl.u_driver.expect_true(u_ctrl.u_driver.strobes > 0 && u_ctrl.u_driver.strobes < 14,
                                        $sformatf("search stopped by dcc_force after %0d strobes", u_ctrl.u_driver.strobes));
            u_ctrl.u_driver.expect_equal(u_ctrl.u_driver.end_time - forced_clock, 1, "word clocks from the dcc_force write to done");
            u_ctrl.u_driver.expect_equal({dcc3, dcc2, dcc1, dcc0}, {4{7'(FORCED_CODE)}}, "corrector pins at the forced reset codes");
        end else begin
            u_ctrl.u_driver.check_status(0, 1, 0);
            u_ctrl.u_driver.expect_equal(u_ctrl.u_driver.end_time, timeout_end, "word clocks to the time-out");
        end
        u_ctrl.u_driver.check_time();
        u_ctrl.u_driver.check_quiet(QUIET_CYCLES);
        if (force_check != 0) check_force();

        $display("bringup_word_clocks = %0d", u_ctrl.u_driver.end_time);
        $display("flagged = %0d", flagged);
        u_ctrl.u_driver.report();
        u_standin.report();
        $finish;
    end

endmodule
