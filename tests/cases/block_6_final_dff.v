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

 wire \d_err[0] ;
 wire \d_err[1] ;
 wire \d_err[2] ;
 wire \d_err[3] ;
 wire \d_in[0] ;
 wire \d_in[1] ;
 wire \d_in[2] ;
 wire \d_in[3] ;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net13;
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
 wire \q_err[4] ;
 wire \q_err[5] ;
 wire \q_err[6] ;
 wire \q_err[7] ;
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
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload1 (.A(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload2 (.A(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout_hd[4]$_DFF_P_  (.D(\inv_y[4] ),
    .Q(net9),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout_hd[5]$_DFF_P_  (.D(\inv_y[5] ),
    .Q(net10),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout_hd[6]$_DFF_P_  (.D(\inv_y[6] ),
    .Q(net11),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \dout_hd[7]$_DFF_P_  (.D(\inv_y[7] ),
    .Q(net12),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \err_any_hd$_DFF_P_  (.D(\merged[1] ),
    .Q(net13),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(din[4]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input2 (.A(din[5]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input3 (.A(din[6]),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input4 (.A(din[7]),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input5 (.A(err[4]),
    .X(net5));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input6 (.A(err[5]),
    .X(net6));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input7 (.A(err[6]),
    .X(net7));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input8 (.A(err[7]),
    .X(net8));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output10 (.A(net10),
    .X(dout[5]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output11 (.A(net11),
    .X(dout[6]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output12 (.A(net12),
    .X(dout[7]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output13 (.A(net13),
    .X(err_any[1]));
 sky130_fd_sc_hd__clkdlybuf4s50_1 output9 (.A(net9),
    .X(dout[4]));
 sky130_fd_sc_hd__dfxtp_1 \q_err[4]$_DFF_P_  (.D(net5),
    .Q(\q_err[4] ),
    .CLK(clknet_2_3__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[5]$_DFF_P_  (.D(net6),
    .Q(\q_err[5] ),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[6]$_DFF_P_  (.D(net7),
    .Q(\q_err[6] ),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_err[7]$_DFF_P_  (.D(net8),
    .Q(\q_err[7] ),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[4]$_DFF_P_  (.D(net1),
    .Q(\q_in[4] ),
    .CLK(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[5]$_DFF_P_  (.D(net2),
    .Q(\q_in[5] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[6]$_DFF_P_  (.D(net3),
    .Q(\q_in[6] ),
    .CLK(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfxtp_1 \q_in[7]$_DFF_P_  (.D(net4),
    .Q(\q_in[7] ),
    .CLK(clknet_2_3__leaf_clk));
 distem__dff_1 u_din0 (.CLK(clknet_2_0__leaf_clk),
    .D(din[0]),
    .Q(\d_in[0] ));
 distem__dff_1 u_din1 (.CLK(clknet_2_0__leaf_clk),
    .D(din[1]),
    .Q(\d_in[1] ));
 distem__dff_1 u_din2 (.CLK(clknet_2_0__leaf_clk),
    .D(din[2]),
    .Q(\d_in[2] ));
 distem__dff_1 u_din3 (.CLK(clknet_2_0__leaf_clk),
    .D(din[3]),
    .Q(\d_in[3] ));
 distem__dff_1 u_dout0 (.CLK(clknet_2_0__leaf_clk),
    .D(\inv_y[0] ),
    .Q(dout[0]));
 distem__dff_1 u_dout1 (.CLK(clknet_2_0__leaf_clk),
    .D(\inv_y[1] ),
    .Q(dout[1]));
 distem__dff_1 u_dout2 (.CLK(clknet_2_1__leaf_clk),
    .D(\inv_y[2] ),
    .Q(dout[2]));
 distem__dff_1 u_dout3 (.CLK(clknet_2_1__leaf_clk),
    .D(\inv_y[3] ),
    .Q(dout[3]));
 distem__dff_1 u_eany0 (.CLK(clknet_2_2__leaf_clk),
    .D(\merged[0] ),
    .Q(err_any[0]));
 distem__dff_1 u_erq0 (.CLK(clknet_2_2__leaf_clk),
    .D(err[0]),
    .Q(\d_err[0] ));
 distem__dff_1 u_erq1 (.CLK(clknet_2_2__leaf_clk),
    .D(err[1]),
    .Q(\d_err[1] ));
 distem__dff_1 u_erq2 (.CLK(clknet_2_2__leaf_clk),
    .D(err[2]),
    .Q(\d_err[2] ));
 distem__dff_1 u_erq3 (.CLK(clknet_2_2__leaf_clk),
    .D(err[3]),
    .Q(\d_err[3] ));
 distem__error4_1 u_err0 (.A(\d_err[0] ),
    .B(\d_err[1] ),
    .C(\d_err[2] ),
    .D(\d_err[3] ),
    .X(\merged[0] ));
 distem__error4_1 u_err1 (.A(\q_err[4] ),
    .B(\q_err[5] ),
    .C(\q_err[6] ),
    .D(\q_err[7] ),
    .X(\merged[1] ));
 distem__inv_2 u_inv0 (.A(\d_in[0] ),
    .Y(\inv_y[0] ));
 distem__inv_2 u_inv1 (.A(\d_in[1] ),
    .Y(\inv_y[1] ));
 distem__inv_2 u_inv2 (.A(\d_in[2] ),
    .Y(\inv_y[2] ));
 distem__inv_2 u_inv3 (.A(\d_in[3] ),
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
