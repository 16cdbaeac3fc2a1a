// ----------------------------------------------------------------------------
// duty_loop.sv  Chopped successive approximation of one corrector code
// ----------------------------------------------------------------------------
module duty_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       begin_search,
    input  logic       decide,
    input  logic [2:0] bit_index,
    input  logic       chop,
    input  logic       load,
    input  logic       cmp,
    output logic [6:0] code,
    output logic [6:0] code_chop0,
    output logic [6:0] code_chop1,
    output logic       range_flag
);

    localparam logic [6:0] FIRST_TRIAL = 7'b1000000;
    localparam logic [6:0] CODE_MAX    = 7'd127;

    // ---------------------------------------------------------------- decision
    // The comparator inverts its decision while chop is 1, and only the logic
    // restores the polarity.
    logic decision_high;

    assign decision_high = cmp ^ chop;

    // ---------------------------------------------------------------- search step
    // The result of the last step is stored and checked a clk after the step,
    // off the decision path. The bring-up sequencer reads the flag three clk
    // later, at the next word clock.
    logic [6:0] code_q, code_d;
    logic [6:0] chop0_q, chop0_d;
    logic [6:0] chop1_q, chop1_d;
    logic [6:0] mean_q, mean_d;
    logic       flag_q, flag_d;
    logic       ended_q, ended_d;
    logic       ended_high_q, ended_high_d;
    logic       ended_chop_q, ended_chop_d;
    logic [6:0] trial;

    // The mean is registered without a reset, off the load path. Both codes
    // are settled a word clock before the load.
    assign mean_d = 7'(({1'b0, chop0_q} + {1'b0, chop1_q} + 8'd1) >> 1);

    always_comb begin
        trial = code_q;
        if (decision_high)   trial[bit_index]        = 1'b0;
        if (bit_index != 0)  trial[bit_index - 3'd1] = 1'b1;

        code_d       = code_q;
        chop0_d      = chop0_q;
        chop1_d      = chop1_q;
        flag_d       = flag_q;
        ended_d      = 1'b0;
        ended_high_d = decision_high;
        ended_chop_d = chop;

        if (clear) begin
            chop0_d = '0;
            chop1_d = '0;
            flag_d  = 1'b0;
        end else if (begin_search) begin
            code_d = FIRST_TRIAL;
        end else if (decide) begin
            code_d  = trial;
            ended_d = (bit_index == 0);
        end else if (load) begin
            code_d = mean_q;
        end

        if (ended_q && !clear) begin
            if (ended_chop_q) chop1_d = code_q;
            else              chop0_d = code_q;
            // saturated with the last decision still pointing outwards
            if ((code_q == '0 && ended_high_q) || (code_q == CODE_MAX && !ended_high_q)) flag_d = 1'b1;
        end
    end

    assign code       = code_q;
    assign code_chop0 = chop0_q;
    assign code_chop1 = chop1_q;
    assign range_flag = flag_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk) mean_q <= mean_d;

    // The corrector waits at mid-range, the search's first trial, so that
    // every window stays near one UI until bring-up has run.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q       <= FIRST_TRIAL;
            chop0_q      <= '0;
            chop1_q      <= '0;
            flag_q       <= 1'b0;
            ended_q      <= 1'b0;
            ended_high_q <= 1'b0;
            ended_chop_q <= 1'b0;
        end else begin
            code_q       <= code_d;
            chop0_q      <= chop0_d;
            chop1_q      <= chop1_d;
            flag_q       <= flag_d;
            ended_q      <= ended_d;
            ended_high_q <= ended_high_d;
            ended_chop_q <= ended_chop_d;
        end
    end

endmodule
