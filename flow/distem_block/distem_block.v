// distem_block: a registered test block with every Distem cell.
// Two kinds of register meet the Distem logic, side by side, so that the
// block compares the library's flop with the kit's:
//   - lanes 0-3 of the inverters and error merger 0 are registered by
//     distem__dff_1 on both sides: a Distem flop launches into the Distem
//     gate and a Distem flop captures its output;
//   - lanes 4-7 and error merger 1 are registered by sky130_fd_sc_hd flops
//     (inferred by yosys as dfxtp), as before the library had a flop.
// So there are eight distem__inv_2, each between two flops of one kind, and
// two distem__error4_1, each merging four error flags held in flops of one
// kind, the merged flag captured by a flop of that kind (the error path of a
// Distem design).
// The Distem cells are instantiated by hand and kept: the synthesis tool sees
// them only as black boxes (their Liberty is in ADDITIONAL_LIBS) and
// DONT_USE_CELLS stops it from choosing one itself.

module distem_block (
    input  wire       clk,
    input  wire [7:0] din,
    output wire [7:0] dout,
    input  wire [7:0] err,
    output wire [1:0] err_any
);
    wire [3:0] d_in;        // lanes 0-3: launched by distem__dff_1
    reg  [7:4] q_in;        // lanes 4-7: launched by hd flops
    wire [3:0] d_err;       // error merger 0: flags held in distem__dff_1
    reg  [7:4] q_err;       // error merger 1: flags held in hd flops
    wire [7:0] inv_y;
    wire [1:0] merged;
    reg  [7:4] dout_hd;
    reg        err_any_hd;

    // Plain instance names (no generate scopes): they survive as-is through
    // OpenROAD, Magic extraction and netgen.
    (* keep *) distem__dff_1 u_din0 (.CLK(clk), .D(din[0]), .Q(d_in[0]));
    (* keep *) distem__dff_1 u_din1 (.CLK(clk), .D(din[1]), .Q(d_in[1]));
    (* keep *) distem__dff_1 u_din2 (.CLK(clk), .D(din[2]), .Q(d_in[2]));
    (* keep *) distem__dff_1 u_din3 (.CLK(clk), .D(din[3]), .Q(d_in[3]));
    always @(posedge clk) q_in <= din[7:4];

    (* keep *) distem__dff_1 u_erq0 (.CLK(clk), .D(err[0]), .Q(d_err[0]));
    (* keep *) distem__dff_1 u_erq1 (.CLK(clk), .D(err[1]), .Q(d_err[1]));
    (* keep *) distem__dff_1 u_erq2 (.CLK(clk), .D(err[2]), .Q(d_err[2]));
    (* keep *) distem__dff_1 u_erq3 (.CLK(clk), .D(err[3]), .Q(d_err[3]));
    always @(posedge clk) q_err <= err[7:4];

    (* keep *) distem__inv_2 u_inv0 (.A(d_in[0]), .Y(inv_y[0]));
    (* keep *) distem__inv_2 u_inv1 (.A(d_in[1]), .Y(inv_y[1]));
    (* keep *) distem__inv_2 u_inv2 (.A(d_in[2]), .Y(inv_y[2]));
    (* keep *) distem__inv_2 u_inv3 (.A(d_in[3]), .Y(inv_y[3]));
    (* keep *) distem__inv_2 u_inv4 (.A(q_in[4]), .Y(inv_y[4]));
    (* keep *) distem__inv_2 u_inv5 (.A(q_in[5]), .Y(inv_y[5]));
    (* keep *) distem__inv_2 u_inv6 (.A(q_in[6]), .Y(inv_y[6]));
    (* keep *) distem__inv_2 u_inv7 (.A(q_in[7]), .Y(inv_y[7]));

    (* keep *) distem__error4_1 u_err0 (.A(d_err[0]), .B(d_err[1]), .C(d_err[2]), .D(d_err[3]),
                                        .X(merged[0]));
    (* keep *) distem__error4_1 u_err1 (.A(q_err[4]), .B(q_err[5]), .C(q_err[6]), .D(q_err[7]),
                                        .X(merged[1]));

    (* keep *) distem__dff_1 u_dout0 (.CLK(clk), .D(inv_y[0]), .Q(dout[0]));
    (* keep *) distem__dff_1 u_dout1 (.CLK(clk), .D(inv_y[1]), .Q(dout[1]));
    (* keep *) distem__dff_1 u_dout2 (.CLK(clk), .D(inv_y[2]), .Q(dout[2]));
    (* keep *) distem__dff_1 u_dout3 (.CLK(clk), .D(inv_y[3]), .Q(dout[3]));
    always @(posedge clk) dout_hd <= inv_y[7:4];
    assign dout[7:4] = dout_hd;

    (* keep *) distem__dff_1 u_eany0 (.CLK(clk), .D(merged[0]), .Q(err_any[0]));
    always @(posedge clk) err_any_hd <= merged[1];
    assign err_any[1] = err_any_hd;
endmodule
