// inv_block: a registered test block for the Distem inverter.
// Eight input flops (sky130_fd_sc_hd, inferred by yosys as dfxtp) drive eight
// hand-placed distem__inv_2 instances, whose outputs are captured by eight
// output flops. The inverters are instantiated by hand and kept: the
// synthesis tool sees distem__inv_2 only as a black box (its Liberty is in
// ADDITIONAL_LIBS) and DONT_USE_CELLS stops it from choosing the cell itself.

module inv_block (
    input  wire       clk,
    input  wire [7:0] din,
    output reg  [7:0] dout
);
    reg  [7:0] q_in;
    wire [7:0] inv_y;

    always @(posedge clk) q_in <= din;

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

    always @(posedge clk) dout <= inv_y;
endmodule
