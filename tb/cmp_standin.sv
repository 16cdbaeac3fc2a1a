// ----------------------------------------------------------------------------
// cmp_standin.sv  Chopped comparator stand-in with fixed targets
// ----------------------------------------------------------------------------
module cmp_standin (
    input  logic       clk,
    input  logic [6:0] dcc0,
    input  logic [6:0] dcc1,
    input  logic [6:0] dcc2,
    input  logic [6:0] dcc3,
    input  logic       cmp_clk,
    input  logic       chop,
    input  logic       search_start,
    output logic [3:0] cmp
);
    timeunit 1ps;
    timeprecision 1ps;

    // A phase reads high while its code exceeds the target. The comparator's
    // offset moves the trip point up with chop 0 and down with chop 1, and the
    // raw decision is inverted while chop is 1.
    real    target [0:3];
    real    offset;
    integer settle;

    integer checks      = 0;
    integer failures    = 0;
    integer cycle       = 0;
    integer last_change = 0;
    integer rise_cycle  = -1;

    // ---------------------------------------------------------------- settings
    initial begin
        real value;
        for (int phase = 0; phase < 4; phase++) target[phase] = 64.0;
        offset = 0.0;
        settle = 16;
        if ($value$plusargs("target0=%f", value)) target[0] = value;
        if ($value$plusargs("target1=%f", value)) target[1] = value;
        if ($value$plusargs("target2=%f", value)) target[2] = value;
        if ($value$plusargs("target3=%f", value)) target[3] = value;
        if ($value$plusargs("offset=%f", value))  offset = value;
        void'($value$plusargs("settle=%d", settle));
        cmp = 4'b0000;
    end

    function automatic real threshold(input integer phase, input logic chopped);
        return chopped ? target[phase] - offset : target[phase] + offset;
    endfunction

    // Code that a 7-step search settles on against a fixed trip point
    function automatic integer search_result(input integer phase, input logic chopped);
        integer code;
        code = 0;
        for (int position = 6; position >= 0; position--) begin
            code = code | (1 << position);
            if ($itor(code) > threshold(phase, chopped)) code = code & ~(1 << position);
        end
        return code;
    endfunction

    // ---------------------------------------------------------------- timing checks
    always @(posedge clk) cycle = cycle + 1;

    // A search may start at the code it already holds, so its first wait
    // runs from the end of the start strobe, where the code is loaded.
    always @(dcc0 or dcc1 or dcc2 or dcc3 or chop or negedge search_start) last_change = cycle;

    always @(posedge cmp_clk) begin
        checks = checks + 1;
        if (cycle - last_change != 4 * settle) begin
            failures = failures + 1;
            $display("FAIL cmp_clk rose %0d clk after the last code change, expected %0d at %0t",
                     cycle - last_change, 4 * settle, $time);
        end
        rise_cycle = cycle;
    end

    always @(negedge cmp_clk) if (rise_cycle >= 0) begin
        checks = checks + 1;
        if (cycle - rise_cycle != 4) begin
            failures = failures + 1;
            $display("FAIL cmp_clk high for %0d clk, expected 4 at %0t", cycle - rise_cycle, $time);
        end
    end

    // ---------------------------------------------------------------- decisions
    always @(posedge cmp_clk) begin
        cmp[0] <= ($itor(dcc0) > threshold(0, chop)) ^ chop;
        cmp[1] <= ($itor(dcc1) > threshold(1, chop)) ^ chop;
        cmp[2] <= ($itor(dcc2) > threshold(2, chop)) ^ chop;
        cmp[3] <= ($itor(dcc3) > threshold(3, chop)) ^ chop;
    end

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

endmodule
