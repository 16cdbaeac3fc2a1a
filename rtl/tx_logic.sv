// ----------------------------------------------------------------------------
// tx_logic.sv  Transmit lane logic at 2 GHz
// ----------------------------------------------------------------------------
module tx_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    output logic        word_clk,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic [23:0] d,
    output logic [1:0]  psel,
    output logic [6:0]  dcc0,
    output logic [6:0]  dcc1,
    output logic [6:0]  dcc2,
    output logic [6:0]  dcc3,
    output logic        cmp_clk,
    output logic        chop,
    input  logic [3:0]  cmp,
    output logic        done,
    output logic        fail
);

    localparam int          PHASES        = 4;
    localparam logic [15:0] TIMEOUT_RESET = 16'd8192;

    // ---------------------------------------------------------------- reset
    logic rst_sync_n;

    reset_sync u_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // ---------------------------------------------------------------- registers
    logic [19:0] levels;
    logic [7:0]  tap_pre, tap_main, tap_post;
    logic        source_prbs;
    logic        dcc_force;
    logic [27:0] dcc_code;
    logic [7:0]  settle;
    logic [15:0] timeout;
    logic        rebuild_write, restart;
    logic        busy;
    logic [3:0]  range_flags;
    logic [27:0] codes_chop0, codes_chop1, loop_codes;
    logic [15:0] elapsed;

    reg_file #(
        .TIMEOUT_RESET (TIMEOUT_RESET)
    ) u_regs (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .reg_rdata    (reg_rdata),
        .levels       (levels),
        .tap_pre      (tap_pre),
        .tap_main     (tap_main),
        .tap_post     (tap_post),
        .psel         (psel),
        .source_prbs  (source_prbs),
        .dcc_force    (dcc_force),
        .dcc_code     (dcc_code),
        .settle       (settle),
        .timeout      (timeout),
        .rebuild      (rebuild_write),
        .restart      (restart),
        .done         (done),
        .fail         (fail),
        .range_flags  (range_flags),
        .busy         (busy),
        .codes_chop0  (codes_chop0),
        .codes_chop1  (codes_chop1),
        .bringup_time (elapsed)
    );

    // ---------------------------------------------------------------- data path
    logic        tick;
    logic [71:0] select;
    logic [19:0] code;
    logic        building;

    word_source u_source (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .word        (word),
        .source_prbs (source_prbs),
        .word_clk    (word_clk),
        .tick        (tick),
        .select      (select)
    );

    // bring-up restarts from a fresh table
    ffe_table u_table (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .rebuild  (rebuild_write || restart),
        .levels   (levels),
        .tap_pre  (tap_pre),
        .tap_main (tap_main),
        .tap_post (tap_post),
        .select   (select),
        .code     (code),
        .building (building)
    );

    lane_align u_align (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .code  (code),
        .psel  (psel),
        .d     (d)
    );

    // ---------------------------------------------------------------- bring-up
    logic       clear, begin_search, decide, load;
    logic [2:0] bit_index;

    bringup #(
        .TIMEOUT_RESET (TIMEOUT_RESET)
    ) u_bringup (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .tick         (tick),
        .restart      (restart),
        .building     (building),
        .dcc_force    (dcc_force),
        .settle       (settle),
        .timeout      (timeout),
        .range_flags  (range_flags),
        .clear        (clear),
        .begin_search (begin_search),
        .decide       (decide),
        .bit_index    (bit_index),
        .load         (load),
        .chop         (chop),
        .cmp_clk      (cmp_clk),
        .done         (done),
        .fail         (fail),
        .busy         (busy),
        .elapsed      (elapsed)
    );

    // ---------------------------------------------------------------- duty loops
    for (genvar phase = 0; phase < PHASES; phase++) begin : g_loop
        duty_loop u_loop (
            .clk          (clk),
            .rst_n        (rst_sync_n),
            .clear        (clear),
            .begin_search (begin_search),
            .decide       (decide),
            .bit_index    (bit_index),
            .chop         (chop),
            .load         (load),
            .cmp          (cmp[phase]),
            .code         (loop_codes[7*phase +: 7]),
            .code_chop0   (codes_chop0[7*phase +: 7]),
            .code_chop1   (codes_chop1[7*phase +: 7]),
            .range_flag   (range_flags[phase])
        );
    end

    // ---------------------------------------------------------------- corrector codes
    logic [27:0] dcc_out;

    assign dcc_out = dcc_force ? dcc_code : loop_codes;
    assign dcc0    = dcc_out[6:0];
    assign dcc1    = dcc_out[13:7];
    assign dcc2    = dcc_out[20:14];
    assign dcc3    = dcc_out[27:21];

endmodule
