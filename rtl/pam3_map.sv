// Three bits to two symbols

module pam3_map (
    input  logic [47:0] bits,
    output logic [63:0] word
);

    // symbols in thermometer code: +1 = 11, 0 = 01, -1 = 00
    function automatic logic [3:0] pair(input logic [2:0] v);
        case (v)
            3'b000:  return {2'b00, 2'b00};
            3'b001:  return {2'b01, 2'b00};
            3'b010:  return {2'b11, 2'b00};
            3'b011:  return {2'b00, 2'b01};
            3'b100:  return {2'b11, 2'b01};
            3'b101:  return {2'b00, 2'b11};
            3'b110:  return {2'b01, 2'b11};
            default: return {2'b11, 2'b11};
        endcase
    endfunction

    // Bit 3p of bits is the first in time and the most significant of the three.
    // The first symbol of pair p is symbol 2p, in the low half of the nibble.
    always_comb begin
        for (int p = 0; p < 16; p++)
            word[4*p +: 4] = pair({bits[3*p], bits[3*p + 1], bits[3*p + 2]});
    end

endmodule
