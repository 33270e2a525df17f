// PRBS-15 word extension

module prbs15_ext (
    input  logic [14:0] state,
    output logic [47:0] bits,
    output logic [14:0] state_next
);

    // Bit n of seq is the nth bit in time. state[14] goes out first, as when the
    // register is shifted out from its most significant bit.
    logic [62:0] seq;

    always_comb begin
        for (int n = 0; n < 15; n++)
            seq[n] = state[14 - n];
        for (int n = 15; n < 63; n++)
            seq[n] = seq[n - 14] ^ seq[n - 15];
    end

    assign bits = seq[47:0];

    always_comb begin
        for (int n = 0; n < 15; n++)
            state_next[14 - n] = seq[48 + n];
    end

endmodule
