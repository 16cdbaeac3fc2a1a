// ----------------------------------------------------------------------------
// reset_sync.sv  Reset with asynchronous assert and synchronous release
// ----------------------------------------------------------------------------
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [1:0] stage_q, stage_d;

    assign stage_d    = {stage_q[0], 1'b1};
    assign rst_sync_n = stage_q[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stage_q <= 2'b00;
        else        stage_q <= stage_d;
    end

endmodule
