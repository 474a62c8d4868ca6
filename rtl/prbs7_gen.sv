// PRBS7 (x^7 + x^6 + 1) generator, 64 bits a word, word bit 0 sent first.
module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [63:0] word
);

    logic [6:0]  state;  // bit 6 is the next bit out
    logic [70:0] bits;   // the next 71 bits, first bit out in bit 0

    // Every bit is the XOR of the bits seven and six places before it, so six new bits can be
    // formed at once. A bit loop costs Icarus several times more.
    function automatic logic [70:0] extend(input logic [6:0] start);
        logic [72:0] sequence_bits;
        sequence_bits      = '0;
        sequence_bits[6:0] = {start[0], start[1], start[2], start[3], start[4], start[5], start[6]};
        for (int m = 0; m < 11; m++)
            sequence_bits[6 * m + 7 +: 6] = sequence_bits[6 * m +: 6] ^ sequence_bits[6 * m + 1 +: 6];
        return sequence_bits[70:0];
    endfunction

    assign bits = extend(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            word  <= '0;
        end else if (enable) begin
            state <= {bits[64], bits[65], bits[66], bits[67], bits[68], bits[69], bits[70]};
            word <= bits[63:0];
        end
    end

endmodule
