// ----------------------------------------------------------------------------
// ffe_table.sv  FFE code table, its rebuild sequence and lane look-ups
// ----------------------------------------------------------------------------
module ffe_table (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rebuild,
    input  logic [19:0] levels,
    input  logic [7:0]  tap_pre,
    input  logic [7:0]  tap_main,
    input  logic [7:0]  tap_post,
    input  logic [71:0] select,
    output logic [19:0] code,
    output logic        building
);

    localparam int         ENTRIES   = 64;
    localparam int         LANES     = 4;
    localparam logic [6:0] ENTRY_END = 7'd64;
    localparam logic [4:0] IDLE_CODE = 5'd16;

    // ---------------------------------------------------------------- rebuild sequence
    // One entry is issued a clk and written six clk later, so the table is
    // whole 70 clk after a rebuild starts, and d carries the idle code until then.
    logic [6:0]         count_q, count_d;
    logic               issue;
    logic               written;
    logic [ENTRIES-1:0] written_entry;
    logic [4:0]         written_code;
    logic               building_q, building_d;

    assign issue = (count_q < ENTRY_END);

    always_comb begin
        count_d    = rebuild ? '0 : count_q + {6'd0, issue};
        building_d = building_q;
        if (written && written_entry[ENTRIES-1]) building_d = 1'b0;
        if (rebuild)                             building_d = 1'b1;
    end

    // written_entry is one-hot
    ffe_entry u_entry (
        .clk      (clk),
        .rst_n    (rst_n),
        .flush    (rebuild),
        .issue    (issue && !rebuild),
        .entry    (count_q[5:0]),
        .levels   (levels),
        .tap_pre  (tap_pre),
        .tap_main (tap_main),
        .tap_post (tap_post),
        .valid    (written),
        .written  (written_entry),
        .code     (written_code)
    );

    // ---------------------------------------------------------------- table
    // Stored as five bit planes, plane b holding bit b of all 64 codes
    logic [5*ENTRIES-1:0] planes_q, planes_d;
    logic [ENTRIES-1:0]   write_mask;

    assign write_mask = written ? written_entry : '0;

    always_comb begin
        for (int plane = 0; plane < 5; plane++) begin
            planes_d[ENTRIES*plane +: ENTRIES] = (planes_q[ENTRIES*plane +: ENTRIES] & ~write_mask)
                                               | ({ENTRIES{written_code[plane]}} & write_mask);
        end
    end

    // ---------------------------------------------------------------- look-up
    // Split in two clk: the one-hot (symbol, predecessor) row picks four
    // candidates, one for each successor, and the successor picks among them
    // a clk later.
    logic [LANES*20-1:0] candidates_q, candidates_d;
    logic [LANES*2-1:0]  successor_q, successor_d;
    logic                idle_q, idle_d;
    logic [19:0]         code_q, code_d;

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            for (int successor = 0; successor < 4; successor++) begin
                for (int plane = 0; plane < 5; plane++) begin
                    candidates_d[20*lane + 5*successor + plane] =
                        |(select[18*lane +: 16] & planes_q[ENTRIES*plane + 16*successor +: 16]);
                end
            end
            successor_d[2*lane +: 2] = select[18*lane + 16 +: 2];
        end
        idle_d = building_q;

        for (int lane = 0; lane < LANES; lane++) begin
            code_d[5*lane +: 5] = idle_q ? IDLE_CODE
                                         : candidates_q[20*lane + 5*int'(successor_q[2*lane +: 2]) +: 5];
        end
    end

    assign code     = code_q;
    assign building = building_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_q    <= '0;
            building_q <= 1'b1;
            idle_q     <= 1'b1;
            code_q     <= {LANES{IDLE_CODE}};
        end else begin
            count_q    <= count_d;
            building_q <= building_d;
            idle_q     <= idle_d;
            code_q     <= code_d;
        end
    end

    // The table and the candidates carry no reset, because d shows the idle
    // code until every entry has been written.
    always_ff @(posedge clk) begin
        planes_q     <= planes_d;
        candidates_q <= candidates_d;
        successor_q  <= successor_d;
    end

endmodule
