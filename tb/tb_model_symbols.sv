// ----------------------------------------------------------------------------
// tb_model_symbols.sv  Far-end PAM4 symbols on the lane model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_model_symbols;

    localparam int  ADDR_PSEL      = 7;
    localparam int  LIMIT_CYCLES   = 20000;
    localparam int  RELEASE_CYCLES = 4;
    localparam int  MAX_SYMBOLS    = 16384;
    localparam real PERIOD_PS      = 500.0;
    localparam real UI_PS          = 125.0;
    localparam real MARGIN_PS      = 5000.0;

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
    // Symbol k counts Gray symbols from word 0, the first word taken after
    // reset. Its window is slot 4*(F + latency) + k, with F the frame of the
    // logic's edge 0, and its far-end centre lies centre_ps after the opening.
    integer     select_phase, latency, symbol_count;
    integer     want_loaded [4];
    real        centre_ps;
    real        threshold [3];
    logic [1:0] expected [0:MAX_SYMBOLS-1];

    task automatic read_case();
        string  file_name;
        integer loaded;
        real    volts;
        if (!($value$plusargs("psel=%d", select_phase) && $value$plusargs("latency=%d", latency)
              && $value$plusargs("symbol_count=%d", symbol_count) && $value$plusargs("centre_ps=%f", centre_ps)
              && $value$plusargs("symbols=%s", file_name)))
            $fatal(1, "tb_model_symbols: give +psel, +latency, +symbol_count, +centre_ps and +symbols");
        for (int k = 0; k < 3; k++) begin
            if (!$value$plusargs($sformatf("threshold%0d=%%f", k), volts))
                $fatal(1, "tb_model_symbols: give +threshold%0d", k);
            threshold[k] = volts;
        end
        for (int phase = 0; phase < 4; phase++) begin
            if (!$value$plusargs($sformatf("loaded%0d=%%d", phase), loaded))
                $fatal(1, "tb_model_symbols: give +loaded%0d", phase);
            want_loaded[phase] = loaded;
        end
        for (int k = 0; k < MAX_SYMBOLS; k++) expected[k] = 2'bxx;
        $readmemh(file_name, expected);
    endtask

    // ---------------------------------------------------------------- word 0
    real word0_ps = -1.0;

    always @(posedge word_clk)
        if (rst_n === 1'b1 && word0_ps < 0.0) word0_ps = $realtime;

    // ---------------------------------------------------------------- far-end sampler
    // The model's far end is exact only through far_end(), called from a
    // process of its own, so the sampler is not forked from the main sequence.
    bit     sampling = 0;
    bit     sampled  = 0;
    integer first_symbol;
    real    first_slot_ps;
    real    margin_mv;

    function automatic int slice(input real volts);
        int symbol = 0;
        for (int k = 0; k < 3; k++)
            if (volts > threshold[k]) symbol++;
        return symbol;
    endfunction

    function automatic real distance_mv(input real volts);
        real nearest = 1.0e9;
        real gap;
        for (int k = 0; k < 3; k++) begin
            gap = volts > threshold[k] ? volts - threshold[k] : threshold[k] - volts;
            if (gap < nearest) nearest = gap;
        end
        return nearest * 1.0e3;
    endfunction

    initial begin
        real volts;
        int  symbol;
        wait (sampling);
        margin_mv = 1.0e9;
        for (int k = first_symbol; k < first_symbol + symbol_count; k++) begin
            #(first_slot_ps + k * UI_PS + centre_ps - $realtime);
            volts  = u_lane.u_model.far_end();
            symbol = slice(volts);
            if (distance_mv(volts) < margin_mv) margin_mv = distance_mv(volts);
            u_lane.u_ctrl.u_driver.expect_equal(symbol, expected[k],
                                  $sformatf("far-end symbol %0d (%.1f mV)", k, volts * 1.0e3));
        end
        sampled = 1;
    end

    // ---------------------------------------------------------------- run
    initial begin
        integer code, last_symbol;
        checks_on = 1'b0;
        read_case();

        u_lane.u_ctrl.u_driver.reset_lane(8);
        u_lane.u_ctrl.u_driver.idle(RELEASE_CYCLES);
        checks_on = 1'b1;
        u_lane.u_ctrl.u_driver.write_reg(ADDR_PSEL, select_phase);
        u_lane.u_ctrl.u_driver.wait_end(LIMIT_CYCLES);
        u_lane.u_ctrl.u_driver.check_status(1, 0, 0);
        for (int phase = 0; phase < 4; phase++) begin
            code = ({dcc3, dcc2, dcc1, dcc0} >> (7 * phase)) & 7'h7F;
            u_lane.u_ctrl.u_driver.expect_true(code >= want_loaded[phase] - 1 && code <= want_loaded[phase] + 1,
                                 $sformatf("phase %0d loaded %0d within one code of %0d",
                                           phase, code, want_loaded[phase]));
        end

        // first symbol whose centre lies a margin after the end of bring-up
        u_lane.u_ctrl.u_driver.expect_true(word0_ps > 0.0, "word 0 taken after reset");
        first_slot_ps = ($floor(word0_ps / PERIOD_PS) - 1.0 + latency) * PERIOD_PS;
        first_symbol  = $rtoi($ceil(($realtime + MARGIN_PS - first_slot_ps - centre_ps) / UI_PS));
        last_symbol   = first_symbol + symbol_count - 1;
        if (last_symbol >= MAX_SYMBOLS)
            $fatal(1, "tb_model_symbols: symbol %0d lies past the %0d kept", last_symbol, MAX_SYMBOLS);
        // Icarus can read $isunknown of a word with an expression index as 1
        if ($isunknown(expected[last_symbol]))
            $fatal(1, "tb_model_symbols: symbol %0d is not in the symbol file", last_symbol);
        sampling = 1;
        wait (sampled);

        $display("symbols %0d to %0d at psel %0d, smallest distance to a threshold %.1f mV",
                 first_symbol, first_symbol + symbol_count - 1, select_phase, margin_mv);
        $display("bringup_word_clocks = %0d", u_lane.u_ctrl.u_driver.end_time);
        $display("flagged = 0");
        u_lane.u_ctrl.u_driver.report();
        $finish;
    end

endmodule
