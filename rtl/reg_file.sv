// ----------------------------------------------------------------------------
// reg_file.sv  Lane settings, status and bring-up results
// ----------------------------------------------------------------------------
module reg_file #(
    parameter logic [15:0] TIMEOUT_RESET = 16'd8192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic [19:0] levels,
    output logic [7:0]  tap_pre,
    output logic [7:0]  tap_main,
    output logic [7:0]  tap_post,
    output logic [1:0]  psel,
    output logic        source_prbs,
    output logic        dcc_force,
    output logic [27:0] dcc_code,
    output logic [7:0]  settle,
    output logic [15:0] timeout,
    output logic        rebuild,
    output logic        restart,

    input  logic        done,
    input  logic        fail,
    input  logic [3:0]  range_flags,
    input  logic        busy,
    input  logic [27:0] codes_chop0,
    input  logic [27:0] codes_chop1,
    input  logic [15:0] bringup_time
);

    // ---------------------------------------------------------------- map
    localparam logic [4:0] ADDR_TAP_PRE   = 5'd4;
    localparam logic [4:0] ADDR_TAP_MAIN  = 5'd5;
    localparam logic [4:0] ADDR_TAP_POST  = 5'd6;
    localparam logic [4:0] ADDR_PSEL      = 5'd7;
    localparam logic [4:0] ADDR_SOURCE    = 5'd8;
    localparam logic [4:0] ADDR_DCC_FORCE = 5'd9;
    localparam logic [4:0] ADDR_SETTLE    = 5'd14;
    localparam logic [4:0] ADDR_TIMEOUT   = 5'd15;
    localparam logic [4:0] ADDR_STATUS    = 5'd16;
    localparam logic [4:0] ADDR_TIME      = 5'd21;
    localparam logic [4:0] ADDR_RESTART   = 5'd22;

    // ---------------------------------------------------------------- reset values
    localparam logic [19:0] LEVELS_RESET   = {5'd31, 5'd21, 5'd11, 5'd1};
    localparam logic [7:0]  TAP_MAIN_RESET = 8'd127;
    localparam logic [1:0]  PSEL_RESET     = 2'd0;
    localparam logic [7:0]  SETTLE_RESET   = 8'd16;
    localparam logic [27:0] DCC_CODE_RESET = {4{7'd64}};

    // ---------------------------------------------------------------- settings
    logic [19:0] levels_q, levels_d;
    logic [7:0]  tap_pre_q, tap_pre_d;
    logic [7:0]  tap_main_q, tap_main_d;
    logic [7:0]  tap_post_q, tap_post_d;
    logic [1:0]  psel_q, psel_d;
    logic        source_q, source_d;
    logic        force_q, force_d;
    logic [27:0] dcc_code_q, dcc_code_d;
    logic [7:0]  settle_q, settle_d;
    logic [15:0] timeout_q, timeout_d;

    always_comb begin
        levels_d   = levels_q;
        tap_pre_d  = tap_pre_q;
        tap_main_d = tap_main_q;
        tap_post_d = tap_post_q;
        psel_d     = psel_q;
        source_d   = source_q;
        force_d    = force_q;
        dcc_code_d = dcc_code_q;
        settle_d   = settle_q;
        timeout_d  = timeout_q;

        if (reg_write) begin
            case (reg_addr)
                5'd0:           levels_d[4:0]      = reg_wdata[4:0];
                5'd1:           levels_d[9:5]      = reg_wdata[4:0];
                5'd2:           levels_d[14:10]    = reg_wdata[4:0];
                5'd3:           levels_d[19:15]    = reg_wdata[4:0];
                ADDR_TAP_PRE:   tap_pre_d          = reg_wdata[7:0];
                ADDR_TAP_MAIN:  tap_main_d         = reg_wdata[7:0];
                ADDR_TAP_POST:  tap_post_d         = reg_wdata[7:0];
                ADDR_PSEL:      psel_d             = reg_wdata[1:0];
                ADDR_SOURCE:    source_d           = reg_wdata[0];
                ADDR_DCC_FORCE: force_d            = reg_wdata[0];
                5'd10:          dcc_code_d[6:0]    = reg_wdata[6:0];
                5'd11:          dcc_code_d[13:7]   = reg_wdata[6:0];
                5'd12:          dcc_code_d[20:14]  = reg_wdata[6:0];
                5'd13:          dcc_code_d[27:21]  = reg_wdata[6:0];
                ADDR_SETTLE:    settle_d           = reg_wdata[7:0];
                ADDR_TIMEOUT:   timeout_d          = reg_wdata;
                default:        ;
            endcase
        end
    end

    // ---------------------------------------------------------------- strobes
    // Any write to a level or tap register rebuilds the table, even with an
    // unchanged value. The strobes leave a clk after the write, from registers,
    // so that no path runs from the write port into the sequencers.
    logic rebuild_q, rebuild_d;
    logic restart_q, restart_d;

    assign rebuild_d = reg_write && (reg_addr <= ADDR_TAP_POST);
    assign restart_d = reg_write && (reg_addr == ADDR_RESTART) && reg_wdata[0];
    assign rebuild   = rebuild_q;
    assign restart   = restart_q;

    // ---------------------------------------------------------------- read data
    always_comb begin
        case (reg_addr)
            5'd0:           reg_rdata = {11'd0, levels_q[4:0]};
            5'd1:           reg_rdata = {11'd0, levels_q[9:5]};
            5'd2:           reg_rdata = {11'd0, levels_q[14:10]};
            5'd3:           reg_rdata = {11'd0, levels_q[19:15]};
            ADDR_TAP_PRE:   reg_rdata = {8'd0, tap_pre_q};
            ADDR_TAP_MAIN:  reg_rdata = {8'd0, tap_main_q};
            ADDR_TAP_POST:  reg_rdata = {8'd0, tap_post_q};
            ADDR_PSEL:      reg_rdata = {14'd0, psel_q};
            ADDR_SOURCE:    reg_rdata = {15'd0, source_q};
            ADDR_DCC_FORCE: reg_rdata = {15'd0, force_q};
            5'd10:          reg_rdata = {9'd0, dcc_code_q[6:0]};
            5'd11:          reg_rdata = {9'd0, dcc_code_q[13:7]};
            5'd12:          reg_rdata = {9'd0, dcc_code_q[20:14]};
            5'd13:          reg_rdata = {9'd0, dcc_code_q[27:21]};
            ADDR_SETTLE:    reg_rdata = {8'd0, settle_q};
            ADDR_TIMEOUT:   reg_rdata = timeout_q;
            ADDR_STATUS:    reg_rdata = {9'd0, busy, range_flags, fail, done};
            5'd17:          reg_rdata = {1'b0, codes_chop1[6:0],   1'b0, codes_chop0[6:0]};
            5'd18:          reg_rdata = {1'b0, codes_chop1[13:7],  1'b0, codes_chop0[13:7]};
            5'd19:          reg_rdata = {1'b0, codes_chop1[20:14], 1'b0, codes_chop0[20:14]};
            5'd20:          reg_rdata = {1'b0, codes_chop1[27:21], 1'b0, codes_chop0[27:21]};
            ADDR_TIME:      reg_rdata = bringup_time;
            default:        reg_rdata = 16'd0;
        endcase
    end

    // ---------------------------------------------------------------- outputs
    assign levels      = levels_q;
    assign tap_pre     = tap_pre_q;
    assign tap_main    = tap_main_q;
    assign tap_post    = tap_post_q;
    assign psel        = psel_q;
    assign source_prbs = source_q;
    assign dcc_force   = force_q;
    assign dcc_code    = dcc_code_q;
    assign settle      = settle_q;
    assign timeout     = timeout_q;

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            levels_q   <= LEVELS_RESET;
            tap_pre_q  <= 8'd0;
            tap_main_q <= TAP_MAIN_RESET;
            tap_post_q <= 8'd0;
            psel_q     <= PSEL_RESET;
            source_q   <= 1'b1;
            force_q    <= 1'b0;
            dcc_code_q <= DCC_CODE_RESET;
            settle_q   <= SETTLE_RESET;
            timeout_q  <= TIMEOUT_RESET;
            rebuild_q  <= 1'b0;
            restart_q  <= 1'b0;
        end else begin
            levels_q   <= levels_d;
            tap_pre_q  <= tap_pre_d;
            tap_main_q <= tap_main_d;
            tap_post_q <= tap_post_d;
            psel_q     <= psel_d;
            source_q   <= source_d;
            force_q    <= force_d;
            dcc_code_q <= dcc_code_d;
            settle_q   <= settle_d;
            timeout_q  <= timeout_d;
            rebuild_q  <= rebuild_d;
            restart_q  <= restart_d;
        end
    end

endmodule
