// ---------------------------------------------------------------------------
// mac8.v  8 by 8 signed multiply-accumulate with a 20-bit accumulator
// ---------------------------------------------------------------------------

module mac8 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        clear,
    input  wire        enable,
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output wire [19:0] acc,
    output reg         overflow
);

    // ports stay unsigned, because OpenSTA's netlist reader refuses signed ones
    reg signed [7:0]  a_reg;
    reg signed [7:0]  b_reg;
    reg               enable_reg;
    reg signed [19:0] sum;

    wire signed [15:0] product = a_reg * b_reg;
    wire signed [20:0] next    = sum + product;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_reg      <= 8'sd0;
            b_reg      <= 8'sd0;
            enable_reg <= 1'b0;
            sum        <= 20'sd0;
            overflow   <= 1'b0;
        end else begin
            a_reg      <= $signed(a);
            b_reg      <= $signed(b);
            enable_reg <= enable;
            if (clear) begin
                sum      <= 20'sd0;
                overflow <= 1'b0;
            end else if (enable_reg) begin
                sum      <= next[19:0];
                overflow <= overflow | (next[20] != next[19]);
            end
        end
    end

    assign acc = sum;

endmodule
