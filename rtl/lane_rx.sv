// Receive lane

module lane_rx (
    input  logic        rst_n,
    input  logic        clk2g,
    input  logic [15:0] bits,

    input  logic        cmd_req,
    input  logic [2:0]  cmd_op,
    input  logic [7:0]  cmd_words,
    output logic        ack,
    output logic [47:0] counts,
    output logic        flag,
    output logic        overflow,

    input  logic        core_clk,
    input  logic        core_rst_n,
    input  logic        rd_en,
    output logic [63:0] rd_data,
    output logic        rd_empty
);

    localparam logic [2:0] OP_ONES      = 3'd0;
    localparam logic [2:0] OP_ERR_ALIGN = 3'd1;
    localparam logic [2:0] OP_ERR_SYNC  = 3'd2;
    localparam logic [2:0] OP_ERR_KEEP  = 3'd3;
    localparam logic [2:0] OP_MARKER    = 3'd4;
    localparam logic [2:0] OP_ARM       = 3'd5;

    localparam logic [63:0] MARKER = {32'h0000_0000, 32'hFFFF_FFFF};

    // ------------------------------------------------------------------
    // 2 GHz side
    logic        rst2g_n;
    logic [15:0] bits_q;
    logic [1:0]  even_last;
    logic [15:0] chunk, chunk_prev, slipped, ordered;
    logic [47:0] gather;
    logic [63:0] word_2g;
    logic [1:0]  phase_count;
    logic        swallow_sync, swallow_seen;

    logic [2:0]  slip;
    logic        order;
    logic        swallow_toggle;

    reset_sync u_rst2g (.clk(clk2g), .rst_n(rst_n), .rst_out_n(rst2g_n));

    // interleave even and odd decisions
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            ordered[4*k + 3 -: 2] = {bits_q[8 + k], bits_q[12 + k]};
            if (order)
                ordered[4*k + 1 -: 2] = (k == 0) ? even_last : {bits_q[k - 1], bits_q[4 + k - 1]};
            else
                ordered[4*k + 1 -: 2] = {bits_q[k], bits_q[4 + k]};
        end
    end

    assign slipped = 16'({chunk, chunk_prev} >> (2 * slip));

    sync_bits u_swallow_sync (.clk(clk2g), .rst_n(rst2g_n), .d(swallow_toggle), .q(swallow_sync));

    // Slip and order come from the word clock and change only while words are discarded.
    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n) begin
            bits_q       <= '0;
            even_last    <= '0;
            chunk        <= '0;
            chunk_prev   <= '0;
            gather       <= '0;
            word_2g      <= '0;
            phase_count  <= '0;
            swallow_seen <= 1'b0;
        end else begin
            bits_q     <= bits;
            even_last  <= {bits_q[3], bits_q[7]};
            chunk      <= ordered;
            chunk_prev <= chunk;
            gather     <= {slipped, gather[47:16]};
            if (phase_count == 2'd3)
                word_2g <= {slipped, gather};

            // hold the divider one cycle to move the word boundary by 8 symbols
            if (phase_count == 2'd0 && swallow_sync != swallow_seen)
                swallow_seen <= swallow_sync;
            else
                phase_count <= phase_count + 2'd1;
        end
    end

    // ------------------------------------------------------------------
    // word clock side
    logic        ck4, rst4_n;
    logic [63:0] word_q;
    logic        req_sync, req_seen;
    logic [2:0]  op;
    logic [7:0]  words;

    assign ck4 = phase_count[1];

    // The word clock stands still in reset, so its flops take the 2 GHz reset,
    // which is released two fast cycles before the first word clock edge.
    assign rst4_n = rst2g_n;

    sync_bits u_req_sync (.clk(ck4), .rst_n(rst4_n), .d(cmd_req), .q(req_sync));

    always_ff @(posedge ck4 or negedge rst4_n) begin
        if (!rst4_n)
            word_q <= '0;
        else
            word_q <= word_2g;
    end

    // checker
    logic       chk_sync, count_ones;
    logic [4:0] inc_ue, inc_le, inc_uo, inc_lo;
    logic       mismatch;

    pam3_prbs_chk u_chk (
        .clk(ck4), .rst_n(rst4_n), .word(word_q), .sync(chk_sync), .phase(slip[0]),
        .count_ones(count_ones), .count_ue(inc_ue), .count_le(inc_le), .count_uo(inc_uo),
        .count_lo(inc_lo), .mismatch(mismatch)
    );

    // sequencer
    typedef enum logic [3:0] {
        L_IDLE, L_DISCARD, L_SETTLE, L_SYNC, L_VERIFY,
        L_COUNT, L_MARK_WAIT, L_MARK_LOOK, L_DONE
    } lane_state_t;

    lane_state_t state;
    logic [7:0]  timer;
    logic [1:0]  attempt;
    logic [4:0]  tries;
    logic        last_try, order_known;
    logic [2:0]  base_slip;
    logic        base_order;
    logic [11:0] count_ue, count_le, count_uo, count_lo;
    logic        armed, started, marker_seen;
    logic        wr_en, wr_full;

    function automatic logic [11:0] add_sat(input logic [11:0] a, input logic [4:0] b);
        logic [12:0] sum;
        sum = {1'b0, a} + {8'd0, b};
        return sum[12] ? 12'hFFF : sum[11:0];
    endfunction

    assign count_ones = (op == OP_ONES);
    assign chk_sync = (state == L_SYNC);
    assign marker_seen = (word_q == MARKER);
    assign counts = {count_lo, count_uo, count_le, count_ue};

    always_ff @(posedge ck4 or negedge rst4_n) begin
        if (!rst4_n) begin
            state          <= L_IDLE;
            req_seen       <= 1'b0;
            op             <= OP_ONES;
            words          <= '0;
            timer          <= '0;
            attempt        <= '0;
            tries          <= '0;
            last_try       <= 1'b0;
            order_known    <= 1'b0;
            base_slip      <= '0;
            base_order     <= 1'b0;
            slip           <= '0;
            order          <= 1'b0;
            swallow_toggle <= 1'b0;
            count_ue       <= '0;
            count_le       <= '0;
            count_uo       <= '0;
            count_lo       <= '0;
            ack            <= 1'b0;
            flag           <= 1'b0;
            armed          <= 1'b0;
            started        <= 1'b0;
            overflow       <= 1'b0;
        end else begin
            if (wr_en) begin
                started <= 1'b1;
                armed   <= 1'b0;
            end
            if (wr_en && wr_full)
                overflow <= 1'b1;

            case (state)
                L_IDLE: begin
                    if (req_sync != req_seen) begin
                        req_seen <= req_sync;
                        op       <= cmd_op;
                        words    <= cmd_words;
                        timer    <= 8'd4;
                        count_ue <= '0;
                        count_le <= '0;
                        count_uo <= '0;
                        count_lo <= '0;
                        flag     <= 1'b0;
                        state    <= L_DISCARD;
                        if (cmd_op == OP_ARM) begin
                            armed <= 1'b1;
                            flag  <= 1'b1;
                            state <= L_DONE;
                        end
                        if (cmd_op == OP_MARKER) begin
                            armed    <= 1'b0;
                            started  <= 1'b0;
                            overflow <= 1'b0;
                            tries    <= '0;
                        end
                    end
                end

                // drop the words in flight
                L_DISCARD: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        case (op)
                            OP_ERR_ALIGN, OP_ERR_SYNC: begin
                                attempt    <= '0;
                                base_slip  <= slip;
                                base_order <= order;
                                last_try   <= 1'b0;
                                state      <= L_SYNC;
                            end
                            OP_MARKER: begin
                                timer <= 8'd4;
                                state <= L_MARK_WAIT;
                            end
                            OP_ONES, OP_ERR_KEEP: begin
                                timer <= words;
                                if (words == 8'd0)
                                    state <= L_DONE;
                                else
                                    state <= L_COUNT;
                            end
                            default: state <= L_DONE;
                        endcase
                    end
                end

                // Seed the checker and compare the next word with it. A mismatch on an
                // aligning count moves to the next of the four pair phase and slicer
                // order choices; when none verifies, the first is kept and counted.
                // The slicer order is fixed by the divider, so once a choice has
                // verified only the pair phase is tried again. A synchronising count
                // searches the same way until an order has verified, because after a
                // code override no aligning count has run.
                L_SYNC: begin
                    timer <= 8'd2;
                    state <= L_VERIFY;
                end

                L_VERIFY: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        if (!mismatch) begin
                            flag        <= 1'b1;
                            order_known <= 1'b1;
                        end
                        if (!mismatch || last_try) begin
                            timer <= words;
                            if (words == 8'd0)
                                state <= L_DONE;
                            else
                                state <= L_COUNT;
                        end else if ((op != OP_ERR_ALIGN && order_known) || attempt == 2'd3
                                     || (order_known && attempt == 2'd1)) begin
                            slip     <= base_slip;
                            order    <= base_order;
                            last_try <= 1'b1;
                            timer    <= 8'd4;
                            state    <= L_SETTLE;
                        end else begin
                            attempt <= attempt + 2'd1;
                            slip    <= {base_slip[2:1], base_slip[0] ^ ~attempt[0]};
                            order   <= base_order ^ (attempt[1] ^ attempt[0]);
                            timer   <= 8'd4;
                            state   <= L_SETTLE;
                        end
                    end
                end

                // let the new alignment reach the checker
                L_SETTLE: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1)
                        state <= L_SYNC;
                end

                // checker outputs lag word_q by one word
                L_COUNT: begin
                    count_ue <= add_sat(count_ue, inc_ue);
                    count_le <= add_sat(count_le, inc_le);
                    count_uo <= add_sat(count_uo, inc_uo);
                    count_lo <= add_sat(count_lo, inc_lo);
                    timer    <= timer - 8'd1;
                    if (timer == 8'd1)
                        state <= L_DONE;
                end

                // slip one symbol at a time over all 32 offsets
                L_MARK_WAIT: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        timer <= 8'd5;
                        state <= L_MARK_LOOK;
                    end
                end

                L_MARK_LOOK: begin
                    timer <= timer - 8'd1;
                    if (marker_seen) begin
                        flag  <= 1'b1;
                        state <= L_DONE;
                    end else if (timer == 8'd1) begin
                        if (tries == 5'd31) begin
                            state <= L_DONE;
                        end else begin
                            tries <= tries + 5'd1;
                            slip  <= slip + 3'd1;
                            if (slip == 3'd7)
                                swallow_toggle <= ~swallow_toggle;
                            timer <= 8'd4;
                            state <= L_MARK_WAIT;
                        end
                    end
                end

                // Acknowledge with the request level, not a toggle, so that a request
                // dropped by an aborted sequence cannot leave the two sides out of step.
                L_DONE: begin
                    ack   <= req_seen;
                    state <= L_IDLE;
                end

                default: state <= L_IDLE;
            endcase
        end
    end

    // Received words, from the marker on. The core starts reading when the last
    // lane has a word, and each pointer takes two to three cycles to cross, so the
    // earliest lane can hold five words at that moment: four entries overflow.
    assign wr_en = started || (armed && marker_seen);

    async_fifo #(.WIDTH(64), .DEPTH_LOG2(3)) u_fifo (
        .wr_clk(ck4), .wr_rst_n(rst4_n), .wr_en(wr_en), .wr_data(word_q), .wr_full(wr_full),
        .rd_clk(core_clk), .rd_rst_n(core_rst_n), .rd_en(rd_en), .rd_data(rd_data),
        .rd_empty(rd_empty)
    );

endmodule
