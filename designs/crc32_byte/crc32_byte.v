// ---------------------------------------------------------------------------
// crc32_byte.v  Byte-wide CRC-32 engine (polynomial 04C11DB7)
// ---------------------------------------------------------------------------

module crc32_byte (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        init,
    input  wire        valid,
    input  wire [7:0]  data,
    output wire [31:0] crc,
    output reg         match
);

    localparam [31:0] POLY    = 32'h04C11DB7;
    localparam [31:0] RESIDUE = 32'hC704DD7B;

    reg [31:0] state;

    // one byte through the shift register, most significant bit first
    function [31:0] next_crc(input [31:0] current, input [7:0] byte_in);
        integer bit_index;
        reg [31:0] value;
        reg feedback;
        begin
            value = current;
            for (bit_index = 7; bit_index >= 0; bit_index = bit_index - 1) begin
                feedback = value[31] ^ byte_in[bit_index];
                value = {value[30:0], 1'b0} ^ (feedback ? POLY : 32'h0);
            end
            next_crc = value;
        end
    endfunction

    wire [31:0] updated = next_crc(state, data);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 32'hFFFFFFFF;
            match <= 1'b0;
        end else begin
            if (init)
                state <= 32'hFFFFFFFF;
            else if (valid)
                state <= updated;
            match <= (updated == RESIDUE) & valid;
        end
    end

    assign crc = ~state;

endmodule
