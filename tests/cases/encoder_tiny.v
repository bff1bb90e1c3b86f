// A small routed-netlist case for benches/encoder_netlist.py (written for the test, in the form
// the stock flow writes): one flip-flop, one inverter, an escaped net and an open output.
module silvern_encoder (clk,
    rst_n,
    code,
    therm);
 input clk;
 input rst_n;
 output [3:0] code;
 input [14:0] therm;

 wire \ones[0] ;
 wire _001_;

 sg13g2_inv_1 _10_ (.A(therm[0]),
    .Y(\ones[0] ));
 sg13g2_dfrbpq_1 \code[0]$_DFF_NN0_  (.CLK(clk),
    .D(\ones[0] ),
    .RESET_B(rst_n),
    .Q(code[0]));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
