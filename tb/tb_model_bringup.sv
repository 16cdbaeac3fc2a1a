// ----------------------------------------------------------------------------
// tb_model_bringup.sv  Bring-up of the logic on the lane model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_model_bringup;

    localparam int ADDR_FORCE     = 9;
    localparam int ADDR_SETTLE    = 14;
    localparam int ADDR_TIMEOUT   = 15;
    localparam int ADDR_STATUS    = 16;
    localparam int ADDR_CODES0    = 17;
    localparam int ADDR_RESTART   = 22;
    localparam int LIMIT_CYCLES   = 20000;
    localparam int QUIET_CYCLES   = 200;
    localparam int RELEASE_CYCLES = 4;
    localparam int FORCED_CODE    = 64;

    // ---------------------------------------------------------------- lane logic and model
    logic        clk, rst_n, word_clk, reg_write, done, fail;
    logic        checks_on;
    logic [23:0] d;
    logic [1:0]  psel;
    logic [6:0]  dcc0, dcc1, dcc2, dcc3;

    logic_on_model u_lane (
        .checks_on (checks_on),
        .clk       (clk),
        .rst_n     (rst_n),
        .word_clk  (word_clk),
        .reg_write (reg_write),
        .done      (done),
        .fail      (fail),
        .d         (d),
        .psel      (psel),
        .dcc0      (dcc0),
        .dcc1      (dcc1),
        .dcc2      (dcc2),
        .dcc3      (dcc3)
    );

    // ---------------------------------------------------------------- case
    // The expected chopped and loaded codes come from the parameter file or
    // from a reference run, and each must be met within one code. A case
    // with outcome "missed" passes unless it ends done with every loaded code
    // within one code of the expected one. A case with outcome "forced" sets
    // dcc_force after bring-up from reset and restarts with the code
    // registers at their reset value.
    integer settle, timeout, restart, flags_expected, strobes_expected;
    integer want_chop0 [4];
    integer want_chop1 [4];
    integer want_loaded [4];
    string  outcome;

    task automatic read_case();
        integer chop0, chop1, loaded;
        settle           = 16;
        timeout          = 8192;
        restart          = 0;
        flags_expected   = 0;
        strobes_expected = 14;
        outcome          = "done";
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("timeout=%d", timeout));
        void'($value$plusargs("restart=%d", restart));
        void'($value$plusargs("flags=%d", flags_expected));
        void'($value$plusargs("strobes=%d", strobes_expected));
        void'($value$plusargs("outcome=%s", outcome));
        for (int phase = 0; phase < 4; phase++) begin
            if (!($value$plusargs($sformatf("chop0_code%0d=%%d", phase), chop0)
                  && $value$plusargs($sformatf("chop1_code%0d=%%d", phase), chop1)
                  && $value$plusargs($sformatf("loaded%0d=%%d", phase), loaded)))
                $fatal(1, "tb_model_bringup: give +chop0_code, +chop1_code and +loaded of phase %0d", phase);
            want_chop0[phase]  = chop0;
            want_chop1[phase]  = chop1;
            want_loaded[phase] = loaded;
        end
        if (outcome != "done" && outcome != "flag" && outcome != "timeout" && outcome != "missed"
            && outcome != "forced")
            $fatal(1, "tb_model_bringup: unknown outcome %s", outcome);
    endtask

    // ---------------------------------------------------------------- forced codes
    logic   forced_watch  = 1'b0;
    integer forced_edges  = 0;
    integer forced_misses = 0;

    always @(negedge clk)
        if (forced_watch) begin
            forced_edges = forced_edges + 1;
            if ({dcc3, dcc2, dcc1, dcc0} !== {4{7'(FORCED_CODE)}}) forced_misses = forced_misses + 1;
        end

    task automatic force_and_restart();
        u_lane.u_ctrl.u_driver.wait_end(LIMIT_CYCLES);
        u_lane.u_ctrl.u_driver.check_status(1, 0, 0);
        u_lane.u_ctrl.u_driver.write_reg(ADDR_FORCE, 1);
        forced_watch = 1'b1;
        u_lane.u_ctrl.u_driver.write_reg(ADDR_RESTART, 1);
    endtask

    // The loops must keep the codes of the bring-up from reset, which show
    // once dcc_force is cleared.
    task automatic check_forced();
        integer code;
        forced_watch = 1'b0;
        u_lane.u_ctrl.u_driver.expect_true(forced_edges > 0 && forced_misses == 0,
            $sformatf("corrector pins at code %0d on %0d of %0d clk from the dcc_force write",
                      FORCED_CODE, forced_edges - forced_misses, forced_edges));
        u_lane.u_ctrl.u_driver.write_reg(ADDR_FORCE, 0);
        for (int phase = 0; phase < 4; phase++) begin
            code = ({dcc3, dcc2, dcc1, dcc0} >> (7 * phase)) & 7'h7F;
            u_lane.u_ctrl.u_driver.expect_true(code >= want_loaded[phase] - 1 && code <= want_loaded[phase] + 1,
                $sformatf("phase %0d loop code %0d after dcc_force 0, expected %0d", phase, code, want_loaded[phase]));
        end
    endtask

    // ---------------------------------------------------------------- results
    task automatic print_codes();
        integer value, status;
        u_lane.u_ctrl.u_driver.read_reg(ADDR_STATUS, status);
        $display("status done %0d fail %0d flags %b", status & 1, (status >> 1) & 1, 4'(status >> 2));
        for (int phase = 0; phase < 4; phase++) begin
            u_lane.u_ctrl.u_driver.read_reg(ADDR_CODES0 + phase, value);
            $display("phase %0d codes %0d and %0d, corrector code %0d", phase, value & 8'h7F, (value >> 8) & 8'h7F,
                     ({dcc3, dcc2, dcc1, dcc0} >> (7 * phase)) & 7'h7F);
            $display("code_chop0_%0d = %0d", phase, value & 8'h7F);
            $display("code_chop1_%0d = %0d", phase, (value >> 8) & 8'h7F);
        end
        $display("loaded_0 = %0d", dcc0);
        $display("loaded_1 = %0d", dcc1);
        $display("loaded_2 = %0d", dcc2);
        $display("loaded_3 = %0d", dcc3);
    endtask

    function automatic bit all_within_one();
        logic [27:0] loaded;
        integer      code;
        loaded = {dcc3, dcc2, dcc1, dcc0};
        for (int phase = 0; phase < 4; phase++) begin
            code = (loaded >> (7 * phase)) & 7'h7F;
            if (code < want_loaded[phase] - 1 || code > want_loaded[phase] + 1)
                return 0;
        end
        return 1;
    endfunction

    // ---------------------------------------------------------------- run
    initial begin
        integer flagged, value;
        checks_on = 1'b0;
        read_case();

        u_lane.u_ctrl.u_driver.reset_lane(8);
        u_lane.u_ctrl.u_driver.idle(RELEASE_CYCLES);
        checks_on = 1'b1;
        if (outcome == "forced") force_and_restart();
        if (restart != 0) begin
            u_lane.u_ctrl.u_driver.write_reg(ADDR_SETTLE, settle);
            u_lane.u_ctrl.u_driver.write_reg(ADDR_TIMEOUT, timeout);
            u_lane.u_ctrl.u_driver.write_reg(ADDR_RESTART, 1);
        end
        u_lane.u_ctrl.u_driver.wait_end(LIMIT_CYCLES);

        flagged = 0;
        if (outcome == "done") begin
            u_lane.u_ctrl.u_driver.check_status(1, 0, 0);
            u_lane.u_ctrl.u_driver.expect_equal(u_lane.u_ctrl.u_driver.strobes, 14, "comparator strobes in two searches");
            for (int phase = 0; phase < 4; phase++)
                u_lane.u_ctrl.u_driver.check_phase(phase, want_chop0[phase], want_chop1[phase], 1, $itor(want_loaded[phase]));
        end else if (outcome == "flag") begin
            u_lane.u_ctrl.u_driver.check_status(0, 1, flags_expected);
            u_lane.u_ctrl.u_driver.expect_equal(u_lane.u_ctrl.u_driver.strobes, strobes_expected, "comparator strobes before the flag");
            if (done === 1'b0 && fail === 1'b1 && u_lane.u_ctrl.u_driver.failures == 0) flagged = 1;
        end else if (outcome == "forced") begin
            u_lane.u_ctrl.u_driver.check_status(1, 0, 0);
            u_lane.u_ctrl.u_driver.expect_equal(u_lane.u_ctrl.u_driver.strobes, 0, "comparator strobes with dcc_force");
            for (int phase = 0; phase < 4; phase++) begin
                u_lane.u_ctrl.u_driver.read_reg(ADDR_CODES0 + phase, value);
                u_lane.u_ctrl.u_driver.expect_equal(value, 0, $sformatf("phase %0d codes after the forced restart", phase));
            end
        end else if (outcome == "timeout") begin
            u_lane.u_ctrl.u_driver.check_status(0, 1, 0);
            u_lane.u_ctrl.u_driver.expect_equal(u_lane.u_ctrl.u_driver.end_time, timeout, "word clocks to the time-out");
        end else begin
            u_lane.u_ctrl.u_driver.expect_true(!(done === 1'b1 && all_within_one()),
                                 "bring-up must not end done with every code within one code");
        end
        u_lane.u_ctrl.u_driver.check_time();
        u_lane.u_ctrl.u_driver.check_quiet(QUIET_CYCLES);
        if (outcome == "forced") check_forced();
        print_codes();

        $display("bringup_word_clocks = %0d", u_lane.u_ctrl.u_driver.end_time);
        $display("flagged = %0d", flagged);
        u_lane.u_ctrl.u_driver.report();
        $finish;
    end

endmodule
