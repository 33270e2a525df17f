// PRBS-15 extension

module prbs15_ext #(
    parameter int BITS = 48,
    parameter int STEP = BITS
) (
    input  logic [14:0]     state,
    output logic [BITS-1:0] bits,
    output logic [14:0]     state_next
);

    // Bit n of seq is the nth bit in time. state[14] goes out first, as when the
    // register is shifted out from its most significant bit.
    localparam int LENGTH = (BITS > STEP ? BITS : STEP) + 15;

    logic [LENGTH-1:0] seq;

    always_comb begin
        for (int n = 0; n < 15; n++)
            seq[n] = state[14 - n];
        for (int n = 15; n < LENGTH; n++)
            seq[n] = seq[n - 14] ^ seq[n - 15];
    end

    assign bits = seq[BITS-1:0];

    // the state STEP bits on
    always_comb begin
        for (int n = 0; n < 15; n++)
            state_next[14 - n] = seq[STEP + n];
    end

endmodule
