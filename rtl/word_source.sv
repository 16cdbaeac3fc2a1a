// ----------------------------------------------------------------------------
// word_source.sv  Word clock, PRBS7, Gray symbols and 16:4 selection
// ----------------------------------------------------------------------------
module word_source (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        source_prbs,
    output logic        word_clk,
    output logic        tick,
    output logic [71:0] select
);

    localparam logic [6:0] PRBS_SEED = 7'h7F;

    // ---------------------------------------------------------------- word clock
    // tick marks the clk edge where word_clk rises, which is where a word is
    // taken. It is decoded a clk early into its own register, because it
    // enables every word-rate stage.
    logic [1:0] phase_q, phase_d;
    logic       tick_q, tick_d;

    assign phase_d  = phase_q + 2'd1;
    assign tick_d   = (phase_d == 2'd1);
    assign word_clk = phase_q[1];
    assign tick     = tick_q;

    // ---------------------------------------------------------------- PRBS7
    function automatic logic [38:0] prbs_word32(input logic [6:0] seed);
        logic [6:0]  state;
        logic [31:0] bits;
        logic        fresh;
        state = seed;
        bits  = '0;
        for (int k = 0; k < 32; k++) begin
            fresh         = state[6] ^ state[5];
            state         = {state[5:0], fresh};
            bits[31 - k]  = fresh;
        end
        return {state, bits};
    endfunction

    // ---------------------------------------------------------------- Gray symbols
    // symbol m sits at [2m+1:2m], from word bits 31-2m (msb) and 30-2m (lsb)
    function automatic logic [31:0] gray_symbols(input logic [31:0] bits);
        logic [31:0] symbols;
        for (int m = 0; m < 16; m++) begin
            symbols[2*m + 1] = bits[31 - 2*m];
            symbols[2*m]     = bits[31 - 2*m] ^ bits[30 - 2*m];
        end
        return symbols;
    endfunction

    // ---------------------------------------------------------------- PRBS7 word
    // The state moves only on a tick, so its next word and state are prepared
    // in registers between ticks.
    logic [6:0]  prbs_q, prbs_d;
    logic [6:0]  prbs_after_q, prbs_after_d;
    logic [31:0] prbs_symbols_q, prbs_symbols_d;
    logic [31:0] prbs_bits;

    assign {prbs_after_d, prbs_bits} = prbs_word32(prbs_q);
    assign prbs_symbols_d            = gray_symbols(prbs_bits);
    assign prbs_d                    = tick ? prbs_after_q : prbs_q;

    // ---------------------------------------------------------------- symbol pipeline
    // A word waits in next for one word clock, so that its first symbol is
    // known as the successor of the word before it.
    logic [31:0] next_q, next_d;

    assign next_d = !tick        ? next_q
                  : source_prbs  ? prbs_symbols_q
                  :                gray_symbols(word);

    // ---------------------------------------------------------------- 16:4 selection
    // The window holds the word being sent between the last symbol of the word
    // before it and the first of the word after it, so that the table index
    // {successor, symbol, predecessor} of symbol m is window[2m +: 6]. It
    // moves on by four symbols a clk, and lane k always reads window[2k +: 6].
    // Each lane leaves with its successor and a one-hot row of (symbol,
    // predecessor), which keeps the fanout of the table look-up low.
    logic [35:0] window_q, window_d;
    logic [5:0]  index [4];
    logic [71:0] select_q, select_d;

    // after three moves the last symbol of the word sent sits at [9:8]
    assign window_d = tick ? {next_d[1:0], next_q, window_q[9:8]} : {8'd0, window_q[35:8]};

    always_comb begin
        for (int lane = 0; lane < 4; lane++) begin
            index[lane]             = window_q[2*lane +: 6];
            select_d[18*lane +: 18] = {index[lane][5:4], 16'd1 << index[lane][3:0]};
        end
    end

    assign select = select_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_q <= 2'd0;
            tick_q  <= 1'b0;
            prbs_q  <= PRBS_SEED;
        end else begin
            phase_q <= phase_d;
            tick_q  <= tick_d;
            prbs_q  <= prbs_d;
        end
    end

    // These registers carry no reset. The prepared PRBS word is loaded on the
    // first clk edge after reset, before the first tick, and d shows the idle
    // code while the table is built, by which time the symbols are taken words.
    always_ff @(posedge clk) begin
        prbs_after_q   <= prbs_after_d;
        prbs_symbols_q <= prbs_symbols_d;
        next_q         <= next_d;
        window_q       <= window_d;
        select_q       <= select_d;
    end

endmodule
