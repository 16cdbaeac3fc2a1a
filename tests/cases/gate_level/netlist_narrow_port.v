module tx_logic (chop,
    clk,
    cmp_clk,
    done,
    fail,
    reg_write,
    rst_n,
    word_clk,
    cmp,
    d,
    dcc0,
    dcc1,
    dcc2,
    dcc3,
    psel,
    reg_addr,
    reg_rdata,
    reg_wdata,
    word);
 output chop;
 input clk;
 output cmp_clk;
 output done;
 output fail;
 input reg_write;
 input rst_n;
 output word_clk;
 input [3:0] cmp;
 output [22:0] d;
 output [6:0] dcc0;
 output [6:0] dcc1;
 output [6:0] dcc2;
 output [6:0] dcc3;
 output [1:0] psel;
 input [4:0] reg_addr;
 output [15:0] reg_rdata;
 input [15:0] reg_wdata;
 input [31:0] word;

 wire _000_;
 wire clknet_0_clk;
 wire \u_ctrl.state[0] ;

 // clock and one flop
 INVx1_ASAP7_75t_L clkload0 (.A(clk),
    .Y(clknet_0_clk));
 AND2x2_ASAP7_75t_R _101_ (.A(rst_n),
    .B(cmp[0]),
    .Y(_000_));
 DFFHQx4_ASAP7_75t_R \u_ctrl.state[0]$_DFF_P_  (.CLK(clknet_0_clk),
    .D(_000_),
    .Q(\u_ctrl.state[0] ));
 INVx1_ASAP7_75t_R _102_ (.A(\u_ctrl.state[0] ),
    .Y(chop));
endmodule
