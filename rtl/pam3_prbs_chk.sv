// Ternary PRBS checker, one word of 32 symbols a cycle

module pam3_prbs_chk (
    input  logic        clk,
    input  logic [63:0] word,
    input  logic        sync,
    input  logic        count_ones,
    output logic        mismatch,
    output logic [63:0] counted
);

    // last 15 bits in time order, history[14] the oldest
    logic [14:0] history;
    logic [62:0] seq;
    logic [47:0] predicted, received;
    logic [63:0] expected, diff;

    function automatic logic [1:0] level(input logic [1:0] symbol);
        case (symbol)
            2'b11:   return 2'd2;
            2'b01:   return 2'd1;
            2'b10:   return 2'd2;
            default: return 2'd0;
        endcase
    endfunction

    // decode a received pair to bits, (0, 0) is never sent and decodes as 100
    function automatic logic [2:0] demap(input logic [3:0] pair);
        logic [3:0] v;
        v = 4'd3 * {2'b00, level(pair[1:0])} + {2'b00, level(pair[3:2])};
        return (v > 4'd4) ? v[2:0] - 3'd1 : v[2:0];
    endfunction

    // extend the history by the 48 bits of this word
    always_comb begin
        for (int n = 0; n < 15; n++)
            seq[n] = history[14 - n];
        for (int n = 15; n < 63; n++)
            seq[n] = seq[n - 14] ^ seq[n - 15];
        for (int n = 0; n < 48; n++)
            predicted[n] = seq[15 + n];
        for (int p = 0; p < 16; p++)
            {received[3*p], received[3*p + 1], received[3*p + 2]} = demap(word[4*p +: 4]);
    end

    pam3_map #(.PAIRS(16)) u_map (.bits(predicted), .word(expected));

    // While synchronising, the history takes the received bits, so it runs free
    // from the word of the sync on.
    always_ff @(posedge clk)
        for (int n = 0; n < 15; n++)
            history[14 - n] <= sync ? received[33 + n] : predicted[33 + n];

    assign diff     = word ^ expected;
    assign mismatch = |diff;

    // decisions, or their errors, in symbol order
    assign counted = count_ones ? word : diff;

endmodule
