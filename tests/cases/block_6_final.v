module distem_block (clk,
    din,
    dout,
    err,
    err_any);
 input clk;
 input [7:0] din;
 output [7:0] dout;
 input [7:0] err;
 output [1:0] err_any;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net25;
 wire net26;
 wire \inv_y[0] ;
 wire \inv_y[1] ;
 wire \inv_y[2] ;
 wire \inv_y[3] ;
 wire \inv_y[4] ;
 wire \inv_y[5] ;
 wire \inv_y[6] ;
 wire \inv_y[7] ;
 wire \merged[0] ;
 wire \merged[1] ;
 wire \q_err[0] ;
 wire \q_err[1] ;
 wire \q_err[2] ;
 wire \q_err[3] ;
 wire \q_err[4] ;
 wire \q_err[5] ;
 wire \q_err[6] ;
 wire \q_err[7] ;
 wire \q_in[0] ;
 wire \q_in[1] ;
 wire \q_in[2] ;
 wire \q_in[3] ;
 wire \q_in[4] ;
 wire \q_in[5] ;
 wire \q_in[6] ;
 wire \q_in[7] ;
 wire clknet_0_clk;
 wire clknet_2_0__leaf_clk;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_2_0__f_clk (.A(clknet_0_clk),
    .X(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_2_1__f_clk (.A(clknet_0_clk),
    .X(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_2_2__f_clk (.A(clknet_0_clk),
    .X(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_2_3__f_clk (.A(clknet_0_clk),
    .X(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload1 (.A(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[0]$_DFF_P_  (.D(\inv_y[0] ),
    .Q(net17),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[1]$_DFF_P_  (.D(\inv_y[1] ),
    .Q(net18),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[2]$_DFF_P_  (.D(\inv_y[2] ),
    .Q(net19),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[3]$_DFF_P_  (.D(\inv_y[3] ),
    .Q(net20),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[4]$_DFF_P_  (.D(\inv_y[4] ),
    .Q(net21),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[5]$_DFF_P_  (.D(\inv_y[5] ),
    .Q(net22),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[6]$_DFF_P_  (.D(\inv_y[6] ),
    .Q(net23),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout[7]$_DFF_P_  (.D(\inv_y[7] ),
    .Q(net24),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \err_any[0]$_DFF_P_  (.D(\merged[0] ),
    .Q(net25),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \err_any[1]$_DFF_P_  (.D(\merged[1] ),
    .Q(net26),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(din[0]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input10 (.A(err[1]),
    .X(net10));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input11 (.A(err[2]),
    .X(net11));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input12 (.A(err[3]),
    .X(net12));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input13 (.A(err[4]),
    .X(net13));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input14 (.A(err[5]),
    .X(net14));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input15 (.A(err[6]),
    .X(net15));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input16 (.A(err[7]),
    .X(net16));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input2 (.A(din[1]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input3 (.A(din[2]),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input4 (.A(din[3]),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input5 (.A(din[4]),
    .X(net5));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input6 (.A(din[5]),
    .X(net6));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input7 (.A(din[6]),
    .X(net7));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input8 (.A(din[7]),
    .X(net8));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input9 (.A(err[0]),
    .X(net9));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output17 (.A(net17),
    .X(dout[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output18 (.A(net18),
    .X(dout[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output19 (.A(net19),
    .X(dout[2]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output20 (.A(net20),
    .X(dout[3]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output21 (.A(net21),
    .X(dout[4]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output22 (.A(net22),
    .X(dout[5]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output23 (.A(net23),
    .X(dout[6]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output24 (.A(net24),
    .X(dout[7]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output25 (.A(net25),
    .X(err_any[0]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output26 (.A(net26),
    .X(err_any[1]));
 sky130_fd_sc_hd__dfxtp_1 \q_err[0]$_DFF_P_  (.D(net9),
    .Q(\q_err[0] ),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[1]$_DFF_P_  (.D(net10),
    .Q(\q_err[1] ),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[2]$_DFF_P_  (.D(net11),
    .Q(\q_err[2] ),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[3]$_DFF_P_  (.D(net12),
    .Q(\q_err[3] ),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[4]$_DFF_P_  (.D(net13),
    .Q(\q_err[4] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[5]$_DFF_P_  (.D(net14),
    .Q(\q_err[5] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[6]$_DFF_P_  (.D(net15),
    .Q(\q_err[6] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[7]$_DFF_P_  (.D(net16),
    .Q(\q_err[7] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[0]$_DFF_P_  (.D(net1),
    .Q(\q_in[0] ),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[1]$_DFF_P_  (.D(net2),
    .Q(\q_in[1] ),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[2]$_DFF_P_  (.D(net3),
    .Q(\q_in[2] ),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[3]$_DFF_P_  (.D(net4),
    .Q(\q_in[3] ),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[4]$_DFF_P_  (.D(net5),
    .Q(\q_in[4] ),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[5]$_DFF_P_  (.D(net6),
    .Q(\q_in[5] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[6]$_DFF_P_  (.D(net7),
    .Q(\q_in[6] ),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[7]$_DFF_P_  (.D(net8),
    .Q(\q_in[7] ),
    .CLK(clknet_2_3__leaf_clk));
 distem__error4_1 u_err0 (.A(\q_err[0] ),
    .B(\q_err[1] ),
    .C(\q_err[2] ),
    .D(\q_err[3] ),
    .X(\merged[0] ));
 distem__error4_1 u_err1 (.A(\q_err[4] ),
    .B(\q_err[5] ),
    .C(\q_err[6] ),
    .D(\q_err[7] ),
    .X(\merged[1] ));
 distem__inv_2 u_inv0 (.A(\q_in[0] ),
    .Y(\inv_y[0] ));
 distem__inv_2 u_inv1 (.A(\q_in[1] ),
    .Y(\inv_y[1] ));
 distem__inv_2 u_inv2 (.A(\q_in[2] ),
    .Y(\inv_y[2] ));
 distem__inv_2 u_inv3 (.A(\q_in[3] ),
    .Y(\inv_y[3] ));
 distem__inv_2 u_inv4 (.A(\q_in[4] ),
    .Y(\inv_y[4] ));
 distem__inv_2 u_inv5 (.A(\q_in[5] ),
    .Y(\inv_y[5] ));
 distem__inv_2 u_inv6 (.A(\q_in[6] ),
    .Y(\inv_y[6] ));
 distem__inv_2 u_inv7 (.A(\q_in[7] ),
    .Y(\inv_y[7] ));
endmodule
