// ----------------------------------------------------------------------------
// tb_model_lane.sv  Logic on the lane model: bring-up and data stream
// ----------------------------------------------------------------------------
module tb_model_lane;
    timeunit 1ps;
    timeprecision 1fs;

    localparam int ADDR_LEVEL0    = 0;
    localparam int ADDR_TAP_PRE   = 4;
    localparam int ADDR_PSEL      = 7;
    localparam int ADDR_FORCE     = 9;
    localparam int ADDR_CODE0     = 10;
    localparam int ADDR_STATUS    = 16;
    localparam int ADDR_CODES0    = 17;
    localparam int ADDR_TIME      = 21;
    localparam int RESET_CYCLES   = 8;
    localparam int RELEASE_CYCLES = 4;

    // A time-out of 8192 word clocks is 32768 clk, so the bench waits a little longer.
    localparam int LIMIT_CYCLES   = 34000;

    // A write on edge W gives code 16 on the look-ups of edges W+2 to W+71,
    // which reach d up to three edges later on the delayed lanes.
    localparam int REBUILD_EDGES  = 75;

    // ---------------------------------------------------------------- logic and model
    logic        clk, rst_n, word_clk, reg_write, done, fail;
    logic        checks_on = 1'b0;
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

    // ---------------------------------------------------------------- edge count
    // Edge 0 is the third rising clk edge after rst_n rises, the first on
    // which the logic runs.
    integer edge_index      = -1000000;
    integer last_write_edge = -1;

    always @(posedge rst_n) edge_index = -3;

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            edge_index = edge_index + 1;
            if (reg_write === 1'b1) last_write_edge = edge_index;
        end

    // ---------------------------------------------------------------- status
    task automatic report_status();
        integer status, codes, elapsed;
        u_lane.u_ctrl.u_driver.read_reg(ADDR_STATUS, status);
        u_lane.u_ctrl.u_driver.read_reg(ADDR_TIME, elapsed);
        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $display("status_done = %0d", status & 1);
        $display("status_fail = %0d", (status >> 1) & 1);
        $display("flags = %0d", (status >> 2) & 4'hF);
        $display("bringup_time = %0d", elapsed);
        $display("word_clocks_counted = %0d", u_lane.u_ctrl.u_driver.end_time);
        for (int phase = 0; phase < 4; phase++) begin
            u_lane.u_ctrl.u_driver.read_reg(ADDR_CODES0 + phase, codes);
            $display("code_chop0_%0d = %0d", phase, codes & 8'h7F);
            $display("code_chop1_%0d = %0d", phase, (codes >> 8) & 8'h7F);
        end
        $display("loaded_0 = %0d", dcc0);
        $display("loaded_1 = %0d", dcc1);
        $display("loaded_2 = %0d", dcc2);
        $display("loaded_3 = %0d", dcc3);
    endtask

    // ---------------------------------------------------------------- trace
    // +trace prints "trace <word clock> <chop> <dcc0> .. <dcc3>" once a word clock.
    logic   trace_on;
    integer traced_clock = -1;

    initial trace_on = $test$plusargs("trace");

    always @(negedge clk)
        if (trace_on && rst_n === 1'b1 && u_lane.u_ctrl.u_driver.word_clocks != traced_clock) begin
            traced_clock = u_lane.u_ctrl.u_driver.word_clocks;
            $display("trace %0d %0d %0d %0d %0d %0d", traced_clock, u_lane.chop, dcc0, dcc1, dcc2, dcc3);
        end

    // ---------------------------------------------------------------- bring-up
    task automatic run_bringup();
        u_lane.u_ctrl.u_driver.reset_lane(RESET_CYCLES);
        checks_on = 1'b1;
        u_lane.u_ctrl.u_driver.wait_end(LIMIT_CYCLES);
        report_status();
    endtask

    // ---------------------------------------------------------------- data stream
    // Settings are written after the release, the recorded d lines start at
    // +record_edge, and the model's wave file, when asked for, is written by
    // the model itself.
    integer record_edge, record_cycles, stream_file;
    logic   recording = 1'b0;

    always @(negedge clk)
        if (recording && edge_index >= record_edge && edge_index < record_edge + record_cycles)
            $fdisplay(stream_file, "%06h", d);

    function automatic integer required(input string name);
        integer value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "tb_model_lane: give +%s=N", name);
        return value;
    endfunction

    task automatic run_stream();
        integer levels [4];
        integer taps [3];
        integer codes [4];
        integer phase_select, force_codes;
        string  stream_name;

        if (!$value$plusargs("stream=%s", stream_name)) $fatal(1, "tb_model_lane: give +stream=FILE");
        record_edge   = required("record_edge");
        record_cycles = required("cycles");
        phase_select  = required("psel");
        force_codes   = required("force");
        for (int level = 0; level < 4; level++) levels[level] = required($sformatf("level%0d", level));
        taps[0] = required("tap_pre");
        taps[1] = required("tap_main");
        taps[2] = required("tap_post");
        if (force_codes != 0)
            for (int phase = 0; phase < 4; phase++) codes[phase] = required($sformatf("code%0d", phase));
        stream_file = $fopen(stream_name, "w");
        if (stream_file == 0) $fatal(1, "tb_model_lane: cannot write %s", stream_name);

        u_lane.u_ctrl.u_driver.reset_lane(RESET_CYCLES);
        checks_on = 1'b1;
        u_lane.u_ctrl.u_driver.idle(RELEASE_CYCLES);

        // settings
        u_lane.u_ctrl.u_driver.write_reg(ADDR_PSEL, phase_select);
        if (force_codes != 0) begin
            for (int phase = 0; phase < 4; phase++) u_lane.u_ctrl.u_driver.write_reg(ADDR_CODE0 + phase, codes[phase]);
            u_lane.u_ctrl.u_driver.write_reg(ADDR_FORCE, 1);
        end
        for (int level = 0; level < 4; level++) u_lane.u_ctrl.u_driver.write_reg(ADDR_LEVEL0 + level, levels[level]);
        for (int tap = 0; tap < 3; tap++) u_lane.u_ctrl.u_driver.write_reg(ADDR_TAP_PRE + tap, taps[tap] & 16'h00FF);
        if (last_write_edge + REBUILD_EDGES > record_edge)
            $fatal(1, "tb_model_lane: +record_edge=%0d comes before the rebuild after the write on edge %0d ends",
                   record_edge, last_write_edge);
        if (edge_index >= record_edge)
            $fatal(1, "tb_model_lane: the writes ran past +record_edge=%0d", record_edge);

        // stream
        recording = 1'b1;
        wait (edge_index == record_edge);
        $display("first_edge = %0d", edge_index);
        $display("first_edge_ps = %0d", $rtoi($realtime));
        $display("done_at_first_edge = %0d", done);
        $display("fail_at_first_edge = %0d", fail);
        $display("stream_code0 = %0d", dcc0);
        $display("stream_code1 = %0d", dcc1);
        $display("stream_code2 = %0d", dcc2);
        $display("stream_code3 = %0d", dcc3);
        $display("last_write_edge = %0d", last_write_edge);
        wait (edge_index == record_edge + record_cycles);
        @(negedge clk);
        $fclose(stream_file);
        recording = 1'b0;
        $display("stream_cycles = %0d", record_cycles);
    endtask

    // ---------------------------------------------------------------- run
    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model_lane: give +mode=bringup or +mode=stream");
        if (mode == "bringup") run_bringup();
        else if (mode == "stream") run_stream();
        else $fatal(1, "tb_model_lane: unknown +mode=%s", mode);
        $display("tb_model_lane_end = 1");
        $finish;
    end

endmodule
