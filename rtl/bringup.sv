// ----------------------------------------------------------------------------
// bringup.sv  Bring-up sequencer and search timing of the duty loops
// ----------------------------------------------------------------------------
module bringup #(
    parameter logic [15:0] TIMEOUT_RESET = 16'd8192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        restart,
    input  logic        building,
    input  logic        dcc_force,
    input  logic [7:0]  settle,
    input  logic [15:0] timeout,
    input  logic [3:0]  range_flags,

    output logic        clear,
    output logic        begin_search,
    output logic        decide,
    output logic [2:0]  bit_index,
    output logic        load,
    output logic        chop,
    output logic        cmp_clk,
    output logic        done,
    output logic        fail,
    output logic        busy,
    output logic [15:0] elapsed
);

    typedef enum logic [2:0] {
        BUILD,
        SETTLE,
        STROBE,
        HOLD,
        NEXT,
        DONE,
        FAIL
    } state_t;

    localparam logic [2:0] FIRST_BIT = 3'd6;

    // ---------------------------------------------------------------- state
    // The counters move only on a tick, four clk apart, so their next values
    // and end tests are prepared in registers between ticks and no carry
    // chain or wide compare sits on the state path. The time-out is taken
    // from its register when bring-up starts.
    state_t      state_q, state_d;
    logic [7:0]  count_q, count_d;
    logic [2:0]  bit_q, bit_d;
    logic        chop_q, chop_d;
    logic        cmp_clk_q, cmp_clk_d;
    logic [15:0] elapsed_q, elapsed_d;
    logic [15:0] limit_q, limit_d;
    logic        done_q, done_d;
    logic        fail_q, fail_d;
    logic        clear_d, begin_search_d, decide_d, load_d;
    logic        running;
    logic        open_step;
    logic        last_step;

    assign running   = (state_q != DONE) && (state_q != FAIL);
    assign last_step = (state_q == NEXT) && (chop_q || range_flags != 0);

    // ---------------------------------------------------------------- prepared values
    // elapsed counts in two bytes. A restart reloads what the prepared values
    // would be for zero, because the tick after it can come one clk later.
    logic [7:0]  low_next_q, low_next_d;
    logic [7:0]  high_next_q, high_next_d;
    logic        low_full_q, low_full_d;
    logic        high_full_q, high_full_d;
    logic [15:0] elapsed_next;
    logic [7:0]  count_next_q, count_next_d;
    logic        settled_q, settled_d;
    logic        no_settle_q, no_settle_d;
    logic        expired_q, expired_d;

    always_comb begin
        if (restart) begin
            low_next_d  = 8'd1;
            high_next_d = 8'd1;
            low_full_d  = 1'b0;
            high_full_d = 1'b0;
        end else begin
            low_next_d  = elapsed_q[7:0] + 8'd1;
            high_next_d = elapsed_q[15:8] + 8'd1;
            low_full_d  = (elapsed_q[7:0] == 8'hFF);
            high_full_d = (elapsed_q[15:8] == 8'hFF);
        end
    end

    // saturates at 65535
    always_comb begin
        if (low_full_q && high_full_q) elapsed_next = elapsed_q;
        else if (low_full_q)           elapsed_next = {high_next_q, 8'd0};
        else                           elapsed_next = {elapsed_q[15:8], low_next_q};
    end

    // A tick times out when it brings elapsed to the limit or past it. The
    // compare takes two clk, byte by byte, so a time-out of 2 word clocks or
    // less can end one word clock late after a restart.
    logic low_reached_q, low_reached_d;
    logic high_equal_q, high_equal_d;
    logic high_past_q, high_past_d;

    assign low_reached_d = !restart && (elapsed_next[7:0] >= limit_q[7:0]);
    assign high_equal_d  = !restart && (elapsed_next[15:8] == limit_q[15:8]);
    assign high_past_d   = !restart && (elapsed_next[15:8] > limit_q[15:8]);
    assign expired_d     = !restart && (high_past_q || (high_equal_q && low_reached_q) || (limit_q == 0));
    assign count_next_d = count_q - 8'd1;
    assign settled_d    = (count_q[7:1] == 0);
    assign no_settle_d  = (settle == 0);

    always_comb begin
        state_d        = state_q;
        count_d        = count_q;
        bit_d          = bit_q;
        chop_d         = chop_q;
        cmp_clk_d      = cmp_clk_q;
        elapsed_d      = elapsed_q;
        limit_d        = limit_q;
        clear_d        = 1'b0;
        begin_search_d = 1'b0;
        decide_d       = 1'b0;
        load_d         = 1'b0;
        open_step      = 1'b0;

        if (restart) begin
            state_d     = BUILD;
            chop_d      = 1'b0;
            cmp_clk_d   = 1'b0;
            elapsed_d   = '0;
            limit_d     = timeout;
            clear_d     = 1'b1;
        end else if (tick && running) begin
            elapsed_d = elapsed_next;

            // ---------------------------------------------------- search steps
            // A code change opens a step: settle word clocks, one word clock
            // of cmp_clk, one more before cmp is sampled.
            case (state_q)
                BUILD: if (!building) begin
                    begin_search_d = 1'b1;
                    bit_d          = FIRST_BIT;
                    open_step      = 1'b1;
                end
                SETTLE: begin
                    count_d = count_next_q;
                    if (settled_q) begin
                        state_d   = STROBE;
                        cmp_clk_d = 1'b1;
                    end
                end
                STROBE: begin
                    cmp_clk_d = 1'b0;
                    state_d   = HOLD;
                end
                HOLD: begin
                    decide_d = 1'b1;
                    if (bit_q == 0) begin
                        state_d = NEXT;
                    end else begin
                        bit_d     = bit_q - 3'd1;
                        open_step = 1'b1;
                    end
                end
                NEXT: begin
                    if (range_flags != 0) begin
                        state_d = FAIL;
                        chop_d  = 1'b0;
                    end else if (!chop_q) begin
                        begin_search_d = 1'b1;
                        chop_d         = 1'b1;
                        bit_d          = FIRST_BIT;
                        open_step      = 1'b1;
                    end else begin
                        load_d  = 1'b1;
                        chop_d  = 1'b0;
                        state_d = DONE;
                    end
                end
                default: ;
            endcase

            // with settle 0 cmp_clk rises on the code change itself
            if (open_step) begin
                count_d = settle;
                if (no_settle_q) begin
                    state_d   = STROBE;
                    cmp_clk_d = 1'b1;
                end else begin
                    state_d = SETTLE;
                end
            end

            // ---------------------------------------------------- forced codes
            // With dcc_force set the correctors never see the loops' codes, so
            // a search could only saturate. Bring-up ends done once the table
            // is built, and a running search stops where it is, unless this
            // word clock ends it anyway with its load or its flag.
            if (dcc_force && !(state_q == BUILD && building) && !last_step) begin
                state_d        = DONE;
                chop_d         = 1'b0;
                cmp_clk_d      = 1'b0;
                begin_search_d = 1'b0;
                decide_d       = 1'b0;
                load_d         = 1'b0;
            end

            // ---------------------------------------------------- time-out
            // A bring-up that ends on the same word clock is not timed out.
            if (expired_q && state_d != DONE) begin
                state_d        = FAIL;
                chop_d         = 1'b0;
                cmp_clk_d      = 1'b0;
                begin_search_d = 1'b0;
                decide_d       = 1'b0;
            end
        end
    end

    // status flops follow the state a clk later, off the state path
    assign done_d = (state_q == DONE);
    assign fail_d = (state_q == FAIL);

    // ---------------------------------------------------------------- outputs
    // Strobes, chop and cmp_clk leave through one more register, so that the
    // loops act a clk after the tick with the search timing unchanged.
    logic       clear_q, begin_search_q, decide_q, load_q;
    logic [2:0] bit_index_q;
    logic       chop_out_q, cmp_clk_out_q;

    assign clear        = clear_q;
    assign begin_search = begin_search_q;
    assign decide       = decide_q;
    assign load         = load_q;
    assign bit_index    = bit_index_q;
    assign chop         = chop_out_q;
    assign cmp_clk      = cmp_clk_out_q;
    assign done         = done_q;
    assign fail         = fail_q;
    assign busy         = running;
    assign elapsed      = elapsed_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q        <= BUILD;
            count_q        <= '0;
            bit_q          <= FIRST_BIT;
            chop_q         <= 1'b0;
            cmp_clk_q      <= 1'b0;
            elapsed_q      <= '0;
            limit_q        <= TIMEOUT_RESET;
            low_next_q     <= 8'd1;
            high_next_q    <= 8'd1;
            low_full_q     <= 1'b0;
            high_full_q    <= 1'b0;
            count_next_q   <= '0;
            settled_q      <= 1'b0;
            no_settle_q    <= 1'b0;
            low_reached_q  <= 1'b0;
            high_equal_q   <= 1'b0;
            high_past_q    <= 1'b0;
            expired_q      <= 1'b0;
            done_q         <= 1'b0;
            fail_q         <= 1'b0;
            clear_q        <= 1'b0;
            begin_search_q <= 1'b0;
            decide_q       <= 1'b0;
            load_q         <= 1'b0;
            bit_index_q    <= FIRST_BIT;
            chop_out_q     <= 1'b0;
            cmp_clk_out_q  <= 1'b0;
        end else begin
            state_q        <= state_d;
            count_q        <= count_d;
            bit_q          <= bit_d;
            chop_q         <= chop_d;
            cmp_clk_q      <= cmp_clk_d;
            elapsed_q      <= elapsed_d;
            limit_q        <= limit_d;
            low_next_q     <= low_next_d;
            high_next_q    <= high_next_d;
            low_full_q     <= low_full_d;
            high_full_q    <= high_full_d;
            count_next_q   <= count_next_d;
            settled_q      <= settled_d;
            no_settle_q    <= no_settle_d;
            low_reached_q  <= low_reached_d;
            high_equal_q   <= high_equal_d;
            high_past_q    <= high_past_d;
            expired_q      <= expired_d;
            done_q         <= done_d;
            fail_q         <= fail_d;
            clear_q        <= clear_d;
            begin_search_q <= begin_search_d;
            decide_q       <= decide_d;
            load_q         <= load_d;
            bit_index_q    <= bit_q;
            chop_out_q     <= chop_q;
            cmp_clk_out_q  <= cmp_clk_q;
        end
    end

endmodule
