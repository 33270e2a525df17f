// Three bits to two symbols

module pam3_map #(
    parameter int PAIRS = 16
) (
    input  logic [3*PAIRS-1:0] bits,
    output logic [4*PAIRS-1:0] word
);

    // Symbols in thermometer code: +1 = 11, 0 = 01, -1 = 00. For the bits v = {a, b, c},
    // a first, the first symbol is +1 for v >= 5 and at least 0 for v >= 3; the second is
    // +1 for v = 2, 4, 7 and at least 0 for v = 1, 2, 4, 6, 7.
    // Bit 3p of bits is the first in time and the most significant of the three.
    // The first symbol of pair p is symbol 2p, in the low half of the nibble.
    always_comb begin
        for (int p = 0; p < PAIRS; p++) begin
            logic a, b, c;
            a = bits[3*p];
            b = bits[3*p + 1];
            c = bits[3*p + 2];
            word[4*p]     = a | (b & c);
            word[4*p + 1] = a & (b | c);
            word[4*p + 2] = c ? !(a ^ b) : (a | b);
            word[4*p + 3] = a ? !(b ^ c) : (b & !c);
        end
    end

endmodule
