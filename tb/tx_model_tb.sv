// ----------------------------------------------------------------------------
// tx_model_tb.sv  Self-test bench of the lane model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tx_model_tb;

    logic        ck_logic;
    logic [23:0] d;
    logic [1:0]  psel;
    logic [6:0]  dcc0, dcc1, dcc2, dcc3;
    logic        cmp_clk;
    logic        chop;
    logic [3:0]  cmp;
    logic        checks_on;

    tx_model dut (.*);

    // code 16 on every lane: slices 3 and 4 (unary) set, the rest clear
    localparam logic [23:0] FILL = 24'h0ff000;

    string test;
    int    failures = 0;
    int    checks   = 0;

    task automatic expect_cmp(input logic [3:0] expected, input string step);
        checks++;
        if (cmp !== expected) begin
            failures++;
            $display("tx_model_tb: FAIL %s, cmp = %b, expected %b at %t", step, cmp, expected, $realtime);
        end
    endtask

    task automatic finish;
        $display("tx_model_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "tx_model_tb: %s failed", test);
        $display("tx_model_tb: %s passed", test);
        $finish;
    endtask

    // ---------------------------------------------------------------- channel
    // Frame f of +frames (24-bit hex words) is driven at the f-th rising
    // ck_logic, as the logic would, and the fill code after the last frame.
    // With +probe_ps the far and near ends are printed at that time.
    logic [23:0] frames [0:4095];
    int          frame_count;

    task automatic run_channel;
        string  frames_file;
        int     stop_ps;
        int     frame;
        int     setting;

        if (!$value$plusargs("frames=%s", frames_file))
            $fatal(1, "tx_model_tb: give +frames=FILE");
        if (!$value$plusargs("frame_count=%d", frame_count))
            $fatal(1, "tx_model_tb: give +frame_count=N");
        if (!$value$plusargs("stop_ps=%d", stop_ps))
            $fatal(1, "tx_model_tb: give +stop_ps=N");
        $readmemh(frames_file, frames, 0, frame_count - 1);
        if ($value$plusargs("psel=%d", setting)) psel = setting;
        if ($value$plusargs("dcc0=%d", setting)) dcc0 = setting;
        if ($value$plusargs("dcc1=%d", setting)) dcc1 = setting;
        if ($value$plusargs("dcc2=%d", setting)) dcc2 = setting;
        if ($value$plusargs("dcc3=%d", setting)) dcc3 = setting;

        fork
            begin
                frame = 0;
                forever begin
                    @(posedge ck_logic);
                    d <= frame < frame_count ? frames[frame] : FILL;
                    frame++;
                end
            end
            #(stop_ps) finish();
        join
    endtask

    // Icarus refuses the model's functions when they are called inside a
    // fork, so the probe has a process of its own.
    initial begin
        real probe_ps;

        if ($value$plusargs("probe_ps=%f", probe_ps)) begin
            #(probe_ps);
            $display("probe_far = %.9e", dut.far_end());
            $display("probe_near = %.9e", dut.near_end());
        end
    end

    // ---------------------------------------------------------------- comparator latch
    // Synthetic trip points: chop 0 0.010, -0.020, 0.005, -0.003 V and chop 1
    // the negatives. Code 127 adds 38.1 ps, so its difference is 0.107 V.
    task automatic run_latch;
        #5000;
        expect_cmp(4'b0000, "no edge yet");

        #5000 cmp_clk = 1;
        #1 expect_cmp(4'b1010, "first rising edge, chop 0, every difference 0");

        #999 dcc0 = 127;
        dcc3 = 127;
        #1000 cmp_clk = 0;
        #1 expect_cmp(4'b1010, "falling edge");
        #28000 expect_cmp(4'b1010, "codes changed, no edge");

        #1000 chop = 1;
        #4000 expect_cmp(4'b1010, "chop changed, no edge");

        #5000 cmp_clk = 1;
        #1 expect_cmp(4'b0010, "rising edge, chop 1");

        #999 chop = 0;
        #1 expect_cmp(4'b0010, "chop back to 0 while cmp_clk is high");
        #1000 cmp_clk = 0;
        #8000 expect_cmp(4'b0010, "chop 0, no edge");

        #10000 cmp_clk = 1;
        #1 expect_cmp(4'b1011, "rising edge, chop 0");
        #1000 cmp_clk = 0;
        #1 expect_cmp(4'b1011, "held after the falling edge");
        finish();
    endtask

    // ---------------------------------------------------------------- sense settling
    // Phase 0 steps from its start code (+dcc0, at the model's reset code
    // 64 the sense starts settled) to +sense_code at +step_ps. cmp_clk then
    // fires every +pulse_ps from +from_ps, and the first pulse whose
    // decision reads high is printed with the one before it.
    task automatic run_sense;
        int code;
        int step_ps;
        int from_ps;
        int to_ps;
        int pulse_ps;
        int time_ps;

        if (!($value$plusargs("sense_code=%d", code) && $value$plusargs("step_ps=%d", step_ps)
              && $value$plusargs("from_ps=%d", from_ps) && $value$plusargs("to_ps=%d", to_ps)
              && $value$plusargs("pulse_ps=%d", pulse_ps)))
            $fatal(1, "tx_model_tb: give +sense_code, +step_ps, +from_ps, +to_ps and +pulse_ps");

        #(step_ps) dcc0 = code;
        for (time_ps = from_ps; time_ps <= to_ps; time_ps += pulse_ps) begin
            #(step_ps + time_ps - $realtime) cmp_clk = 1;
            #1 cmp_clk = 0;
            if (cmp[0] === 1'b1) begin
                $display("sense_before_s = %.6e", (time_ps - pulse_ps) * 1e-12);
                $display("sense_cross_s = %.6e", time_ps * 1e-12);
                finish();
            end
        end
        $fatal(1, "tx_model_tb: the sense never crossed the trip point");
    endtask

    // ---------------------------------------------------------------- bad inputs
    task automatic run_fault;
        string fault;

        if (!$value$plusargs("fault=%s", fault))
            $fatal(1, "tx_model_tb: give +fault=NAME");
        #2010;
        if (fault == "thermometer")
            d[12 + 1] = 1'b0;                          // lane 1 unary bits 110 to 010
        else if (fault == "unknown_d")
            d[5] = 1'bx;
        else if (fault == "unknown_dcc")
            dcc2 = 7'b000x000;
        else if (fault == "unknown_chop")
            chop = 1'bz;
        else if (fault == "unknown_psel")
            psel = 2'bx1;
        else if (fault == "floating")
            checks_on = 1'bz;
        else if (fault == "before_checks") begin
            checks_on = 1'b0;
            d         = 24'hxxxxxx;
            dcc1      = 7'bx;
        end else if (fault == "wide_window")
            dcc1 = 7'd127;
        else if (fault == "dac_code")
            $display("level %g", dut.level_of(32));
        else if (fault == "dcc_code")
            $display("added %g", dut.added_high_of(128));
        else if (fault != "none")
            $fatal(1, "tx_model_tb: unknown fault %s", fault);
        #3000 finish();
    endtask

    // ---------------------------------------------------------------- start
    initial begin
        d         = FILL;
        psel      = 2'd3;
        dcc0      = 7'd0;
        dcc1      = 7'd0;
        dcc2      = 7'd0;
        dcc3      = 7'd0;
        cmp_clk   = 1'b0;
        chop      = 1'b0;
        checks_on = 1'b1;
        begin
            int start_code;
            if ($value$plusargs("dcc0=%d", start_code)) dcc0 = start_code;
        end
        if (!$value$plusargs("test=%s", test))
            $fatal(1, "tx_model_tb: give +test=NAME");
        // Icarus cannot take a string as a case expression
        if (test == "channel")
            run_channel();
        else if (test == "latch")
            run_latch();
        else if (test == "sense")
            run_sense();
        else if (test == "fault")
            run_fault();
        else
            $fatal(1, "tx_model_tb: unknown test %s", test);
    end

endmodule
