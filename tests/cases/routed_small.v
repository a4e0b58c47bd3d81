module small (clk,
    start,
    d);
 input clk;
 input start;
 output [1:0] d;

 wire \cycle[0] ;
 wire net1;
 wire clknet_0_clk;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_  (.D(start),
    .Q(\cycle[0] ),
    .RESET_B(net1),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \cycle[0]$_DFF__1  (.L_HI(net1));
 sg13g2_buf_1 output1 (.A(\cycle[0] ),
    .X(d[0]));
 sg13g2_inv_1 output2 (.A(\cycle[0] ),
    .Y(d[1]));
endmodule
