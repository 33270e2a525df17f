// Ternary PRBS checker, one chunk of 8 symbols a cycle

module pam3_prbs_chk (
    input  logic        clk,
    input  logic [15:0] chunk,
    input  logic        sync,
    input  logic        phase,
    input  logic        count_ones,
    output logic        mismatch,
    output logic [15:0] counted
);

    // last 15 bits in time order, history[14] the oldest
    logic [14:0] history;
    logic [26:0] seq;
    logic [11:0] predicted, received;
    logic [15:0] expected, diff;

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

    // extend the history by the 12 bits of this chunk
    always_comb begin
        for (int n = 0; n < 15; n++)
            seq[n] = history[14 - n];
        for (int n = 15; n < 27; n++)
            seq[n] = seq[n - 14] ^ seq[n - 15];
        for (int n = 0; n < 12; n++)
            predicted[n] = seq[15 + n];
        for (int p = 0; p < 4; p++)
            {received[3*p], received[3*p + 1], received[3*p + 2]} = demap(chunk[4*p +: 4]);
    end

    pam3_map #(.PAIRS(4)) u_map (.bits(predicted), .word(expected));

    // While synchronising, the history takes the received bits, so it runs free
    // from the last chunk of the sync on.
    always_ff @(posedge clk) begin
        history[14:12] <= history[2:0];
        for (int n = 0; n < 12; n++)
            history[11 - n] <= sync ? received[n] : predicted[n];
    end

    assign diff     = chunk ^ expected;
    assign mismatch = |diff;

    // Decisions to count, by slicer: ue, le, uo, lo in groups of four. Symbol 0
    // comes from an odd slicer when phase is set.
    logic [15:0] bits_in;

    assign bits_in = count_ones ? chunk : diff;

    always_comb begin
        for (int j = 0; j < 4; j++) begin
            counted[j]      = bits_in[4*j + (phase ? 3 : 1)];
            counted[4 + j]  = bits_in[4*j + (phase ? 2 : 0)];
            counted[8 + j]  = bits_in[4*j + (phase ? 1 : 3)];
            counted[12 + j] = bits_in[4*j + (phase ? 0 : 2)];
        end
    end

endmodule
