// Behavioural stand-ins in the form of the kit's RVT cell models
`timescale 1ns/10ps
`celldefine
module INVx1_ASAP7_75t_R (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module AND2x2_ASAP7_75t_R (Y, A, B);
	output Y;
	input A, B;

	and (Y, A, B);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module DFFHQx4_ASAP7_75t_R (Q, D, CLK);
	output Q;
	input D, CLK;
	reg state;

	always @(posedge CLK) state <= D;
	buf (Q, state);

	specify
		ifnone (posedge CLK => (Q+:D)) = 0;
	endspecify
endmodule
`endcelldefine
