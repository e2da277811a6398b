// ---------------------------------------------------------------------------
// count8_parity.v  8-bit counter with enable and a registered parity output
// ---------------------------------------------------------------------------

// Nine flip-flops: the eight counter bits and the parity bit. The parity
// register takes the parity of the next count, so that parity matches count
// from the first clock edge on. There is no reset: sky130_fd_sc_hd__dfxtp_1
// has none.

module count8_parity (
    input  wire       clk,
    input  wire       enable,
    output reg  [7:0] count,
    output reg        parity
);

    wire [7:0] next = enable ? count + 8'd1 : count;

    always @(posedge clk) begin
        count  <= next;
        parity <= ^next;
    end

endmodule
