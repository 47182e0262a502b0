// distem_block: a registered test block with every Distem cell.
// Flops of sky130_fd_sc_hd (inferred by yosys as dfxtp) drive hand-placed
// Distem instances, whose outputs are captured by hd flops:
//   - eight distem__inv_2, each between an input flop and an output flop;
//   - two distem__error4_1, each merging four error flags held in flops, the
//     merged flag captured by a flop (the error path of a Distem design).
// The Distem cells are instantiated by hand and kept: the synthesis tool sees
// them only as black boxes (their Liberty is in ADDITIONAL_LIBS) and
// DONT_USE_CELLS stops it from choosing one itself.

module distem_block (
    input  wire       clk,
    input  wire [7:0] din,
    output reg  [7:0] dout,
    input  wire [7:0] err,
    output reg  [1:0] err_any
);
    reg  [7:0] q_in;
    reg  [7:0] q_err;
    wire [7:0] inv_y;
    wire [1:0] merged;

    always @(posedge clk) q_in <= din;
    always @(posedge clk) q_err <= err;

    // Plain instance names (no generate scopes): they survive as-is through
    // OpenROAD, Magic extraction and netgen.
    (* keep *) distem__inv_2 u_inv0 (.A(q_in[0]), .Y(inv_y[0]));
    (* keep *) distem__inv_2 u_inv1 (.A(q_in[1]), .Y(inv_y[1]));
    (* keep *) distem__inv_2 u_inv2 (.A(q_in[2]), .Y(inv_y[2]));
    (* keep *) distem__inv_2 u_inv3 (.A(q_in[3]), .Y(inv_y[3]));
    (* keep *) distem__inv_2 u_inv4 (.A(q_in[4]), .Y(inv_y[4]));
    (* keep *) distem__inv_2 u_inv5 (.A(q_in[5]), .Y(inv_y[5]));
    (* keep *) distem__inv_2 u_inv6 (.A(q_in[6]), .Y(inv_y[6]));
    (* keep *) distem__inv_2 u_inv7 (.A(q_in[7]), .Y(inv_y[7]));

    (* keep *) distem__error4_1 u_err0 (.A(q_err[0]), .B(q_err[1]), .C(q_err[2]), .D(q_err[3]),
                                        .X(merged[0]));
    (* keep *) distem__error4_1 u_err1 (.A(q_err[4]), .B(q_err[5]), .C(q_err[6]), .D(q_err[7]),
                                        .X(merged[1]));

    always @(posedge clk) dout <= inv_y;
    always @(posedge clk) err_any <= merged;
endmodule
