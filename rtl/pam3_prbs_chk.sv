// Ternary PRBS checker

module pam3_prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        sync,
    input  logic        phase,
    input  logic        count_ones,
    output logic [4:0]  count_ue,
    output logic [4:0]  count_le,
    output logic [4:0]  count_uo,
    output logic [4:0]  count_lo,
    output logic        mismatch
);

    logic [14:0] predict, predict_next, sync_state, sync_next;
    logic [47:0] predict_bits, received_bits;
    logic [63:0] expect_word, diff, counted;

    function automatic logic [1:0] level(input logic [1:0] sym);
        case (sym)
            2'b11:   return 2'd2;
            2'b01:   return 2'd1;
            2'b10:   return 2'd2;
            default: return 2'd0;
        endcase
    endfunction

    function automatic logic [4:0] popcount16(input logic [15:0] v);
        logic [4:0] sum;
        sum = '0;
        for (int i = 0; i < 16; i++)
            sum = sum + v[i];
        return sum;
    endfunction

    // decode received pairs to bits, (0, 0) is never sent and decodes as 100
    function automatic logic [2:0] demap(input logic [3:0] pair);
        logic [3:0] v;
        v = 4'd3 * {2'b00, level(pair[1:0])} + {2'b00, level(pair[3:2])};
        return (v > 4'd4) ? v[2:0] - 3'd1 : v[2:0];
    endfunction

    for (genvar p = 0; p < 16; p++) begin : g_pair
        assign {received_bits[3*p], received_bits[3*p + 1], received_bits[3*p + 2]} =
            demap(word[4*p +: 4]);
    end

    // Seed from the first 15 received bits: their extension past the word is the
    // prediction of the next one.
    always_comb begin
        for (int n = 0; n < 15; n++)
            sync_state[14 - n] = received_bits[n];
    end

    prbs15_ext u_sync (.state(sync_state), .bits(), .state_next(sync_next));

    // predict the current word
    prbs15_ext u_predict (.state(predict), .bits(predict_bits), .state_next(predict_next));
    pam3_map   u_map (.bits(predict_bits), .word(expect_word));

    assign diff = word ^ expect_word;
    assign counted = count_ones ? word : diff;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            predict <= 15'h7FFF;
        end else if (sync) begin
            predict <= sync_next;
        end else begin
            predict <= predict_next;
        end
    end

    // count by slicer, registered
    logic [15:0] upper_even, lower_even, upper_odd, lower_odd;

    always_comb begin
        for (int j = 0; j < 16; j++) begin
            upper_even[j] = counted[4*j + 1];
            lower_even[j] = counted[4*j];
            upper_odd[j]  = counted[4*j + 3];
            lower_odd[j]  = counted[4*j + 2];
        end
    end

    // Symbol 0 comes from an odd slicer when phase is set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_ue      <= '0;
            count_le      <= '0;
            count_uo      <= '0;
            count_lo      <= '0;
            mismatch      <= 1'b0;
        end else begin
            count_ue      <= popcount16(phase ? upper_odd : upper_even);
            count_le      <= popcount16(phase ? lower_odd : lower_even);
            count_uo      <= popcount16(phase ? upper_even : upper_odd);
            count_lo      <= popcount16(phase ? lower_even : lower_odd);
            mismatch      <= |diff;
        end
    end

endmodule
