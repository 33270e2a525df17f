// PRBS-15 extension

module prbs15_ext #(
    parameter int BITS = 48
) (
    input  logic [14:0]     state,
    output logic [BITS-1:0] bits,
    output logic [14:0]     state_next
);

    // Bit n of seq is the nth bit in time. state[14] goes out first, as when the
    // register is shifted out from its most significant bit.
    logic [BITS+14:0] seq;

    always_comb begin
        for (int n = 0; n < 15; n++)
            seq[n] = state[14 - n];
        for (int n = 15; n < BITS + 15; n++)
            seq[n] = seq[n - 14] ^ seq[n - 15];
    end

    assign bits = seq[BITS-1:0];

    always_comb begin
        for (int n = 0; n < 15; n++)
            state_next[14 - n] = seq[BITS + n];
    end

endmodule
