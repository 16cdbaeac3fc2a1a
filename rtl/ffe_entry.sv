// ----------------------------------------------------------------------------
// ffe_entry.sv  Pipelined arithmetic of one FFE table entry a clk
// ----------------------------------------------------------------------------
module ffe_entry (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        flush,
    input  logic        issue,
    input  logic [5:0]  entry,
    input  logic [19:0] levels,
    input  logic [7:0]  tap_pre,
    input  logic [7:0]  tap_main,
    input  logic [7:0]  tap_post,
    output logic        valid,
    output logic [63:0] written,
    output logic [4:0]  code
);

    // The entry is 4096 + sum of tap * (2*L - 31), which is 256 times the code
    // around the DAC zero of 15.5 plus half a code for rounding. Each product
    // is summed as partial-product rows in carry-save form, and the one carry
    // chain is cut at bit 8, so no stage holds more than two adder levels or
    // an 8-bit carry.
    localparam int STAGES = 6;
    localparam int ROWS   = 19;

    // ---------------------------------------------------------------- helpers
    function automatic logic [5:0] level_offset(input logic [1:0] symbol, input logic [19:0] map);
        logic [5:0] level;
        level = {1'b0, map[5 * int'(symbol) +: 5]};
        return (level << 1) - 6'd31;
    endfunction

    // rows of tap * offset, with offset[5] weighing -32; its +1 goes to the constant row
    function automatic logic [5:0][15:0] product_rows(input logic [7:0] tap, input logic [5:0] offset);
        logic [15:0]      wide;
        logic [5:0][15:0] rows;
        wide = {{8{tap[7]}}, tap};
        for (int position = 0; position < 5; position++) begin
            rows[position] = offset[position] ? (wide << position) : 16'd0;
        end
        rows[5] = offset[5] ? ~(wide << 5) : 16'd0;
        return rows;
    endfunction

    // carry-save adder: {carry, sum}
    function automatic logic [31:0] add3(input logic [15:0] first, input logic [15:0] second,
                                         input logic [15:0] third);
        logic [15:0] carry;
        carry = ((first & second) | (first & third) | (second & third)) << 1;
        return {carry, first ^ second ^ third};
    endfunction

    // ---------------------------------------------------------------- stage valid and entry
    logic [STAGES-1:0]      valid_q, valid_d;
    logic [STAGES-2:0][5:0] entry_q, entry_d;

    always_comb begin
        valid_d = flush ? '0 : {valid_q[STAGES-2:0], issue};
        entry_d = {entry_q[STAGES-3:0], entry};
    end

    // ---------------------------------------------------------------- operands
    // The taps are copied beside the offsets, so that the rows start from a
    // local register. A tap write restarts the rebuild, so both stay in step.
    logic [17:0] offset_q, offset_d;
    logic [23:0] taps_q, taps_d;

    assign offset_d = {level_offset(entry[5:4], levels),
                       level_offset(entry[3:2], levels),
                       level_offset(entry[1:0], levels)};
    assign taps_d   = {tap_pre, tap_main, tap_post};

    // ---------------------------------------------------------------- rows to nine
    logic [ROWS-1:0][15:0] rows;
    logic [12:0][15:0]     level1;
    logic [8:0][15:0]      nine_q, nine_d;
    logic [2:0]            sign_bits;

    assign sign_bits = {offset_q[17], offset_q[11], offset_q[5]};

    always_comb begin
        rows[5:0]   = product_rows(taps_q[23:16], offset_q[17:12]);
        rows[11:6]  = product_rows(taps_q[15:8],  offset_q[11:6]);
        rows[17:12] = product_rows(taps_q[7:0],   offset_q[5:0]);
        // 4096 plus the three +1 of the negative rows, without a carry
        rows[18]    = {3'b000, 1'b1, 10'd0,
                       (sign_bits[0] & sign_bits[1]) | (sign_bits[0] & sign_bits[2]) | (sign_bits[1] & sign_bits[2]),
                       ^sign_bits};

        for (int k = 0; k < 6; k++) {level1[2*k + 1], level1[2*k]} = add3(rows[3*k], rows[3*k + 1], rows[3*k + 2]);
        level1[12] = rows[18];
        for (int k = 0; k < 4; k++) {nine_d[2*k + 1], nine_d[2*k]} = add3(level1[3*k], level1[3*k + 1], level1[3*k + 2]);
        nine_d[8] = level1[12];
    end

    // ---------------------------------------------------------------- nine to four
    logic [5:0][15:0] level3;
    logic [3:0][15:0] four_q, four_d;

    always_comb begin
        for (int k = 0; k < 3; k++) {level3[2*k + 1], level3[2*k]} = add3(nine_q[3*k], nine_q[3*k + 1], nine_q[3*k + 2]);
        for (int k = 0; k < 2; k++) {four_d[2*k + 1], four_d[2*k]} = add3(level3[3*k], level3[3*k + 1], level3[3*k + 2]);
    end

    // ---------------------------------------------------------------- four to two
    logic [2:0][15:0] level5;
    logic [1:0][15:0] pair_q, pair_d;

    always_comb begin
        {level5[1], level5[0]} = add3(four_q[0], four_q[1], four_q[2]);
        level5[2]              = four_q[3];
        pair_d                 = add3(level5[0], level5[1], level5[2]);
    end

    // ---------------------------------------------------------------- carry into bit 8
    logic        carry_q, carry_d;
    logic [15:0] upper_q, upper_d;

    assign carry_d = 1'(({1'b0, pair_q[0][7:0]} + {1'b0, pair_q[1][7:0]}) >> 8);
    assign upper_d = {pair_q[1][15:8], pair_q[0][15:8]};

    // ---------------------------------------------------------------- upper byte
    logic [7:0]  high_q, high_d;
    logic [63:0] written_q, written_d;

    assign high_d    = upper_q[15:8] + upper_q[7:0] + {7'd0, carry_q};
    assign written_d = 64'd1 << entry_q[STAGES-2];

    // ---------------------------------------------------------------- clamp
    // high is the entry over 256, a signed byte
    always_comb begin
        if (high_q[7])             code = 5'd0;
        else if (high_q[6:5] != 0) code = 5'd31;
        else                       code = high_q[4:0];
    end

    assign valid   = valid_q[STAGES-1];
    assign written = written_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) valid_q <= '0;
        else        valid_q <= valid_d;
    end

    // data registers carry no reset, because valid_q gates every use
    always_ff @(posedge clk) begin
        entry_q   <= entry_d;
        offset_q  <= offset_d;
        taps_q    <= taps_d;
        nine_q    <= nine_d;
        four_q    <= four_d;
        pair_q    <= pair_d;
        carry_q   <= carry_d;
        upper_q   <= upper_d;
        high_q    <= high_d;
        written_q <= written_d;
    end

endmodule
