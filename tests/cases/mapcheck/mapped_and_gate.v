// ---------------------------------------------------------------------------
// mapped_and_gate.v  Mapped netlist left with one unmapped AND gate
// ---------------------------------------------------------------------------

module count8_parity(count, enable, next, parity);
  input [1:0] count;
  wire [1:0] count;
  input enable;
  wire enable;
  output [1:0] next;
  wire [1:0] next;
  output parity;
  wire parity;
  wire _0_;
  wire _1_;
  wire \u0.a ;
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(count[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(_0_),
    .B(enable),
    .Y(_1_)
  );
  \$_AND_  _4_ (
    .A(count[1]),
    .B(_1_),
    .Y(next[1])
  );
  assign \u0.a  = count[0];
  assign next[0] = _1_;
  assign parity = 1'h0;
endmodule
