module tiny (A,
    Y,
    B);
 input A;
 output Y;
 input [1:0] B;

 wire net1;
 wire \mid[0] ;
 wire clknet_0_A;

 // a port buffer, a hold delay and a filler as the flow leaves them
 sg13g2_buf_1 input1 (.A(A),
    .X(clknet_0_A));
 sg13g2_nand2_1 \g$1  (.A(clknet_0_A),
    .B(B[0]),
    .Y(\mid[0] ));
 sg13g2_dlygate4sd3_1 hold1 (.A(\mid[0] ),
    .X(net1));
 sg13g2_nor2_1 g2 (.A(net1),
    .B(B[1]),
    .Y(Y));
 sg13g2_inv_1 spare (.Y(),
    .A(B[1]));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
