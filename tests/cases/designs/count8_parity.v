// ---------------------------------------------------------------------------
// count8_parity.v  Next-state and parity logic of an 8-bit counter
// ---------------------------------------------------------------------------

module count8_parity (
    input  wire [7:0] count,
    input  wire       enable,
    output wire [7:0] next,
    output wire       parity
);

    assign next   = enable ? count + 8'd1 : count;
    assign parity = ^count;

endmodule
