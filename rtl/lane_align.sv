// ----------------------------------------------------------------------------
// lane_align.sv  Thermometer slices and per-lane retime alignment
// ----------------------------------------------------------------------------
module lane_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [19:0] code,
    input  logic [1:0]  psel,
    output logic [23:0] d
);

    // code 16 on every lane, as slices and as d
    localparam logic [5:0]  IDLE_SLICES = 6'b011000;
    localparam logic [23:0] IDLE_D      = 24'h0FF000;

    // ---------------------------------------------------------------- thermometer
    // slices 0..2 carry code bits 0..2, slice 3+j is set while code >> 3 > j
    function automatic logic [5:0] slices_of(input logic [4:0] value);
        return {value[4:3] > 2'd2, value[4:3] > 2'd1, value[4:3] > 2'd0, value[2:0]};
    endfunction

    // ---------------------------------------------------------------- lane delays
    // Lanes that the first retime catches a frame early are held one cycle here.
    logic [3:0] delayed;

    always_comb begin
        case (psel)
            2'd0:    delayed = 4'b1000;
            2'd1:    delayed = 4'b0000;
            2'd2:    delayed = 4'b1110;
            default: delayed = 4'b1100;
        endcase
    end

    // ---------------------------------------------------------------- slices
    logic [23:0] slices;
    logic [23:0] held_q, held_d;
    logic [23:0] d_q, d_d;

    always_comb begin
        for (int lane = 0; lane < 4; lane++) begin
            slices[6*lane +: 6] = slices_of(code[5*lane +: 5]);
        end
    end

    assign held_d = slices;

    always_comb begin
        for (int lane = 0; lane < 4; lane++) begin
            for (int slice = 0; slice < 6; slice++) begin
                d_d[4*slice + lane] = delayed[lane] ? held_q[6*lane + slice] : slices[6*lane + slice];
            end
        end
    end

    assign d = d_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_q <= {4{IDLE_SLICES}};
            d_q    <= IDLE_D;
        end else begin
            held_q <= held_d;
            d_q    <= d_d;
        end
    end

endmodule
