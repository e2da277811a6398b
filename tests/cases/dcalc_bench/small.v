// ---------------------------------------------------------------------------
// small.v  Placed-style netlist for the delay calculation bench
// ---------------------------------------------------------------------------

module small (a,
    clk,
    rst_n,
    y,
    z,
    b);
 input a;
 input clk;
 input rst_n;
 output y;
 output z;
 input [1:0] b;

 wire n1;
 wire n2;
 wire n3;
 wire \q[0] ;

 sky130_fd_sc_hd__inv_1 u1 (.A(a),
    .Y(n1));
 sky130_fd_sc_hd__nand2_1 u2 (.A(n1),
    .B(b[0]),
    .Y(n2));
 sky130_fd_sc_hd__nand2_1 u3 (.A(n1),
    .B(b[1]),
    .Y(n3));
 sky130_fd_sc_hd__xor2_1 u4 (.A(n1),
    .B(n2),
    .X(z));
 sky130_fd_sc_hd__dfrtp_1 \q_reg[0]$_DFF_PN0_  (.CLK(clk),
    .D(n3),
    .RESET_B(rst_n),
    .Q(\q[0] ));
 sky130_fd_sc_hd__inv_1 u5 (.A(\q[0] ),
    .Y(y));
 sky130_fd_sc_hd__inv_1 u6 (.A(n2),
    .Y());
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
