// ----------------------------------------------------------------------------
// tb_registers.sv  Register writes, reads, read-only fields and restart
// ----------------------------------------------------------------------------
module tb_registers;
    timeunit 1ps;
    timeprecision 1ps;

    localparam int HALF_PERIOD    = 250;
    localparam int SETTINGS       = 16;
    localparam int ADDRESSES      = 32;
    localparam int ADDR_PSEL      = 7;
    localparam int ADDR_SETTLE    = 14;
    localparam int ADDR_TIMEOUT   = 15;
    localparam int ADDR_STATUS    = 16;
    localparam int ADDR_CODES0    = 17;
    localparam int ADDR_TIME      = 21;
    localparam int ADDR_RESTART   = 22;
    localparam int RELEASE_CYCLES = 4;
    localparam int LIMIT_CYCLES   = 40000;
    localparam int PATTERNS       = 8;
    localparam int BUSY           = 16'h0040;
    localparam int ALL_FLAGS      = 4'hF;

    logic clk = 1'b0;
    always #HALF_PERIOD clk = ~clk;

    // ---------------------------------------------------------------- lane logic
    // cmp held at 0 reads every phase as low, so each search ends flagged at 127
    logic        rst_n, word_clk, reg_write, cmp_clk, chop, done, fail;
    logic [23:0] d;
    logic [1:0]  psel;
    logic [6:0]  dcc0, dcc1, dcc2, dcc3;

    driven_logic u_ctrl (
        .clk       (clk),
        .cmp       (4'b0000),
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

    // ---------------------------------------------------------------- register map
    integer reset_value [0:SETTINGS-1];
    integer field_mask  [0:SETTINGS-1];
    integer shadow      [0:SETTINGS-1];

    initial begin
        reset_value = '{1, 11, 21, 31, 0, 127, 0, 0, 1, 0, 64, 64, 64, 64, 16, 8192};
        field_mask  = '{'h1F, 'h1F, 'h1F, 'h1F, 'hFF, 'hFF, 'hFF, 'h3, 'h1, 'h1,
                        'h7F, 'h7F, 'h7F, 'h7F, 'hFF, 'hFFFF};
    end

    task automatic check_settings(input string when);
        integer value;
        for (int addr = 0; addr < SETTINGS; addr++) begin
            u_ctrl.u_driver.read_reg(addr, value);
            u_ctrl.u_driver.expect_equal(value, shadow[addr], $sformatf("register %0d %s", addr, when));
        end
        u_ctrl.u_driver.expect_equal(psel, shadow[ADDR_PSEL], $sformatf("psel output %s", when));
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        integer value, pattern;
        integer read_only [ADDR_STATUS:ADDR_TIME];

        u_ctrl.u_driver.reset_lane(8);
        u_ctrl.u_driver.idle(RELEASE_CYCLES);

        // reset values
        for (int addr = 0; addr < SETTINGS; addr++) shadow[addr] = reset_value[addr];
        check_settings("after reset");
        u_ctrl.u_driver.read_reg(ADDR_STATUS, value);
        u_ctrl.u_driver.expect_equal(value, BUSY, "status after reset");
        for (int addr = ADDR_CODES0; addr < ADDR_TIME; addr++) begin
            u_ctrl.u_driver.read_reg(addr, value);
            u_ctrl.u_driver.expect_equal(value, 0, $sformatf("register %0d after reset", addr));
        end
        for (int addr = ADDR_RESTART; addr < ADDRESSES; addr++) begin
            u_ctrl.u_driver.read_reg(addr, value);
            u_ctrl.u_driver.expect_equal(value, 0, $sformatf("unused register %0d", addr));
        end

        // every setting with several patterns, each read back with the others
        for (int round = 0; round < PATTERNS; round++) begin
            for (int addr = 0; addr < SETTINGS; addr++) begin
                case (round)
                    0:       pattern = 'hFFFF;
                    1:       pattern = 'h0000;
                    2:       pattern = 'hA5A5 ^ (addr * 'h1111);
                    3:       pattern = 'h5A5A ^ (addr * 'h0101);
                    default: pattern = $urandom & 'hFFFF;
                endcase
                u_ctrl.u_driver.write_reg(addr, pattern);
                shadow[addr] = pattern & field_mask[addr];
                u_ctrl.u_driver.read_reg(addr, value);
                u_ctrl.u_driver.expect_equal(value, shadow[addr], $sformatf("register %0d read back", addr));
            end
            check_settings($sformatf("after pattern round %0d", round));
        end

        // settings back to their reset values, then bring-up runs to its flagged end
        for (int addr = 0; addr < SETTINGS; addr++) begin
            u_ctrl.u_driver.write_reg(addr, reset_value[addr]);
            shadow[addr] = reset_value[addr];
        end
        u_ctrl.u_driver.write_reg(ADDR_SETTLE, 2);
        shadow[ADDR_SETTLE] = 2;
        u_ctrl.u_driver.write_reg(ADDR_RESTART, 1);
        u_ctrl.u_driver.wait_end(LIMIT_CYCLES);
        u_ctrl.u_driver.check_status(0, 1, ALL_FLAGS);
        u_ctrl.u_driver.check_time();
        for (int phase = 0; phase < 4; phase++) begin
            u_ctrl.u_driver.read_reg(ADDR_CODES0 + phase, value);
            u_ctrl.u_driver.expect_equal(value, 127, $sformatf("phase %0d codes after a flagged search", phase));
        end

        // read-only registers ignore writes
        for (int addr = ADDR_STATUS; addr <= ADDR_TIME; addr++) u_ctrl.u_driver.read_reg(addr, read_only[addr]);
        for (int addr = ADDR_STATUS; addr <= ADDR_TIME; addr++) u_ctrl.u_driver.write_reg(addr, 'hFFFF);
        for (int addr = ADDR_STATUS; addr <= ADDR_TIME; addr++) begin
            u_ctrl.u_driver.read_reg(addr, value);
            u_ctrl.u_driver.expect_equal(value, read_only[addr], $sformatf("read-only register %0d after a write", addr));
        end
        check_settings("after writes to read-only registers");

        // restart: 0 does nothing, 1 clears the results and runs again
        u_ctrl.u_driver.write_reg(ADDR_RESTART, 0);
        u_ctrl.u_driver.check_status(0, 1, ALL_FLAGS);
        u_ctrl.u_driver.write_reg(ADDR_RESTART, 1);
        u_ctrl.u_driver.read_reg(ADDR_STATUS, value);
        u_ctrl.u_driver.expect_equal(value, BUSY, "status after restart");
        for (int phase = 0; phase < 4; phase++) begin
            u_ctrl.u_driver.read_reg(ADDR_CODES0 + phase, value);
            u_ctrl.u_driver.expect_equal(value, 0, $sformatf("phase %0d codes cleared by restart", phase));
        end
        u_ctrl.u_driver.read_reg(ADDR_TIME, value);
        u_ctrl.u_driver.expect_true(value < 4, "bring-up time counts again from the restart");
        u_ctrl.u_driver.wait_end(LIMIT_CYCLES);
        u_ctrl.u_driver.check_status(0, 1, ALL_FLAGS);
        u_ctrl.u_driver.check_time();

        u_ctrl.u_driver.report();
        $finish;
    end

endmodule
