// Receive lane

module lane_rx (
    input  logic        rst_n,
    input  logic        clk2g,
    input  logic [15:0] bits,

    input  logic        cmd_req,
    input  logic [2:0]  cmd_op,
    input  logic [7:0]  cmd_words,
    input  logic [12:0] cmd_goal_a,
    input  logic [12:0] cmd_goal_b,
    input  logic [3:0]  cmd_mask,
    output logic        ack,
    output logic [3:0]  decision,
    output logic [13:0] count,
    output logic        flag,
    output logic        started,

    input  logic [3:0]  rd_select,
    output logic [63:0] rd_data
);

    localparam logic [2:0] OP_ONES       = 3'd0;
    localparam logic [2:0] OP_ERR_ALIGN  = 3'd1;
    localparam logic [2:0] OP_ERR_SYNC   = 3'd2;
    localparam logic [2:0] OP_MARKER     = 3'd4;
    localparam logic [2:0] OP_ARM        = 3'd5;
    localparam logic [2:0] OP_ONES_FIRST = 3'd6;
    localparam logic [2:0] OP_DENS       = 3'd7;

    // chunks of the marker word, the first in time first
    localparam logic [15:0] MARKER_0 = 16'hFFFF;
    localparam logic [15:0] MARKER_1 = 16'h7FFF;
    localparam logic [15:0] MARKER_2 = 16'h0000;

    logic rst2g_n;

    reset_sync u_rst2g (.clk(clk2g), .rst_n(rst_n), .rst_out_n(rst2g_n));

    // ------------------------------------------------------------------
    // chunks of 8 symbols, interleaved from the even and odd slicers
    logic [1:0]  even_last;
    logic [15:0] ordered, chunk, chunk_prev, slipped;
    logic [2:0]  slip;
    logic        order;

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            ordered[4*k + 3 -: 2] = {bits[8 + k], bits[12 + k]};
            if (order)
                ordered[4*k + 1 -: 2] = (k == 0) ? even_last : {bits[k - 1], bits[4 + k - 1]};
            else
                ordered[4*k + 1 -: 2] = {bits[k], bits[4 + k]};
        end
    end

    always_ff @(posedge clk2g) begin
        even_last  <= {bits[3], bits[7]};
        chunk      <= ordered;
        chunk_prev <= chunk;
    end

    assign slipped = 16'({chunk, chunk_prev} >> (2 * slip));

    // chunk position in the word; holding it one cycle moves the word boundary by 8 symbols
    logic [1:0] phase;
    logic       swallow;

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n)
            phase <= '0;
        else if (!swallow)
            phase <= phase + 2'd1;
    end

    // ------------------------------------------------------------------
    // checker
    logic        chk_sync, chk_ones, chunk_mismatch;
    logic [15:0] counted;

    pam3_prbs_chk u_chk (
        .clk(clk2g), .chunk(slipped), .sync(chk_sync), .phase(slip[0]), .count_ones(chk_ones),
        .mismatch(chunk_mismatch), .counted(counted)
    );

    // marker word: 15 symbols of +1, one of 0, then 16 of -1
    logic marker_run, marker_seen;

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n)
            marker_run <= 1'b0;
        else
            case (phase)
                2'd0:    marker_run <= slipped == MARKER_0;
                2'd1:    marker_run <= marker_run && slipped == MARKER_1;
                default: marker_run <= marker_run && slipped == MARKER_2;
            endcase
    end

    assign marker_seen = phase == 2'd3 && marker_run && slipped == MARKER_2;

    // ------------------------------------------------------------------
    // sequencer, timers in chunks
    typedef enum logic [3:0] {
        L_IDLE, L_DISCARD, L_SETTLE, L_SYNC, L_VERIFY, L_COUNT, L_MARK_WAIT, L_MARK_LOOK, L_DONE
    } lane_state_t;

    lane_state_t state;
    logic        req_sync, req_seen;
    logic [2:0]  op;
    logic [9:0]  words4;

    // The core holds the op, the window and the goals while any lane counts.
    assign op     = cmd_op;
    assign words4 = {cmd_words, 2'b00};
    logic [9:0]  timer;
    logic [1:0]  attempt;
    logic        last_try, order_known, differs;
    logic [2:0]  base_slip;
    logic        base_order;
    logic [5:0]  tries;
    logic        armed, writing;

    sync_bits u_req_sync (.clk(clk2g), .rst_n(rst2g_n), .d(cmd_req), .q(req_sync));

    logic starting;

    assign starting = state == L_IDLE && req_sync != req_seen;
    assign chk_sync = state == L_SYNC;
    assign chk_ones = op == OP_ONES || op == OP_ONES_FIRST || op == OP_DENS;

    // One counter serves the slicers in turn. A ones count runs one window for
    // each slicer (each pair of upper or lower slicers in a density count) and
    // keeps whether it passed its goal; an error count keeps whether each slicer
    // erred, and counts the errors of the slicers in the mask.
    logic [1:0]  part;
    logic        last_part, counting;
    logic [15:0] selected;
    logic [4:0]  increment;
    logic [12:0] goal;

    assign counting  = state == L_COUNT;
    assign last_part = op == OP_DENS ? part == 2'd1 : (!chk_ones || part == 2'd3);
    assign goal      = (op == OP_DENS && part == 2'd1) ? cmd_goal_b : cmd_goal_a;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            logic on;
            if (op == OP_DENS)
                on = part[0] == s[0];
            else if (chk_ones)
                on = part == 2'(s);
            else
                on = cmd_mask[s];
            selected[4*s +: 4] = on ? counted[4*s +: 4] : 4'b0000;
        end
        increment = '0;
        for (int b = 0; b < 16; b++)
            increment = increment + 5'(selected[b]);
    end

    always_ff @(posedge clk2g) begin
        if (!rst2g_n || starting) begin
            count    <= '0;
            decision <= '0;
        end else if (counting) begin
            count <= (timer == 10'd1 && chk_ones && !last_part) ? '0 : count + 14'(increment);
            if (timer == 10'd1 && chk_ones && {1'b0, count} + 15'(increment) > {2'b00, goal})
                decision[op == OP_DENS ? {1'b0, part[0]} : part] <= 1'b1;
            if (!chk_ones)
                for (int s = 0; s < 4; s++)
                    if (counted[4*s +: 4] != 4'b0000)
                        decision[s] <= 1'b1;
        end
    end

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n) begin
            state       <= L_IDLE;
            req_seen    <= 1'b0;
            timer       <= '0;
            attempt     <= '0;
            last_try    <= 1'b0;
            order_known <= 1'b0;
            differs     <= 1'b0;
            base_slip   <= '0;
            base_order  <= 1'b0;
            slip        <= '0;
            order       <= 1'b0;
            swallow     <= 1'b0;
            tries       <= '0;
            part        <= '0;
            ack         <= 1'b0;
            flag        <= 1'b0;
        end else begin
            swallow <= 1'b0;

            case (state)
                L_IDLE: begin
                    if (req_sync != req_seen) begin
                        req_seen <= req_sync;
                        timer    <= 10'd16;
                        flag     <= 1'b0;
                        part     <= '0;
                        state    <= L_DISCARD;
                        if (cmd_op == OP_ARM) begin
                            flag  <= 1'b1;
                            state <= L_DONE;
                        end
                        if (cmd_op == OP_ONES_FIRST)
                            order_known <= 1'b0;
                        if (cmd_op == OP_MARKER)
                            tries <= '0;
                    end
                end

                // drop the words in flight
                L_DISCARD: begin
                    timer <= timer - 10'd1;
                    if (timer == 10'd1) begin
                        case (op)
                            OP_ERR_ALIGN, OP_ERR_SYNC: begin
                                attempt    <= '0;
                                base_slip  <= slip;
                                base_order <= order;
                                last_try   <= 1'b0;
                                timer      <= 10'd2;
                                state      <= L_SYNC;
                            end
                            OP_MARKER: begin
                                timer <= 10'd4;
                                state <= L_MARK_WAIT;
                            end
                            OP_ARM:  state <= L_DONE;
                            default: begin
                                timer <= words4;
                                if (words4 == 10'd0)
                                    state <= L_DONE;
                                else
                                    state <= L_COUNT;
                            end
                        endcase
                    end
                end

                // Seed the checker from two chunks and compare the next word with its
                // prediction. A mismatch on an aligning count moves to the next of the
                // four pair phase and slicer order choices; when none verifies, the
                // first is kept and counted. Once a choice has verified in this
                // training, the slicer order is known and only the pair phase is
                // tried again. A synchronising count searches the same way until an
                // order has verified.
                L_SYNC: begin
                    timer <= timer - 10'd1;
                    if (timer == 10'd1) begin
                        differs <= 1'b0;
                        timer   <= 10'd4;
                        state   <= L_VERIFY;
                    end
                end

                L_VERIFY: begin
                    timer   <= timer - 10'd1;
                    differs <= differs | chunk_mismatch;
                    if (timer == 10'd1) begin
                        if (!(differs || chunk_mismatch)) begin
                            flag        <= 1'b1;
                            order_known <= 1'b1;
                        end
                        if (!(differs || chunk_mismatch) || last_try) begin
                            timer <= words4;
                            if (words4 == 10'd0)
                                state <= L_DONE;
                            else
                                state <= L_COUNT;
                        end else if ((op != OP_ERR_ALIGN && order_known) || attempt == 2'd3
                                     || (order_known && attempt == 2'd1)) begin
                            slip     <= base_slip;
                            order    <= base_order;
                            last_try <= 1'b1;
                            timer    <= 10'd2;
                            state    <= L_SETTLE;
                        end else begin
                            attempt <= attempt + 2'd1;
                            slip    <= {base_slip[2:1], base_slip[0] ^ ~attempt[0]};
                            order   <= base_order ^ (attempt[1] ^ attempt[0]);
                            timer   <= 10'd2;
                            state   <= L_SETTLE;
                        end
                    end
                end

                // let the new alignment reach the checker
                L_SETTLE: begin
                    timer <= timer - 10'd1;
                    if (timer == 10'd1) begin
                        timer <= 10'd2;
                        state <= L_SYNC;
                    end
                end

                L_COUNT: begin
                    timer <= timer - 10'd1;
                    if (timer == 10'd1) begin
                        part  <= part + 2'd1;
                        timer <= words4;
                        if (last_part)
                            state <= L_DONE;
                    end
                end

                // Slip one symbol at a time over all 32 offsets of one slicer order,
                // then of the other. The frame repeats every 4 words.
                L_MARK_WAIT: begin
                    timer <= timer - 10'd1;
                    if (timer == 10'd1) begin
                        timer <= 10'd20;
                        state <= L_MARK_LOOK;
                    end
                end

                L_MARK_LOOK: begin
                    timer <= timer - 10'd1;
                    if (marker_seen) begin
                        flag        <= 1'b1;
                        order_known <= 1'b1;
                        state       <= L_DONE;
                    end else if (timer == 10'd1) begin
                        if (tries == 6'd63) begin
                            state <= L_DONE;
                        end else begin
                            tries <= tries + 6'd1;
                            slip  <= slip + 3'd1;
                            if (slip == 3'd7)
                                swallow <= 1'b1;
                            if (tries[4:0] == 5'd31)
                                order <= ~order;
                            timer <= 10'd4;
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

    // ------------------------------------------------------------------
    // Received words enter a 4-entry elastic buffer from the marker on, entry 0
    // first. The core reads every lane's entry in the same cycle, a fixed lag after
    // the last lane has started, so no pointer is synchronised back.
    logic [1:0]  wr_entry;
    logic        write_now, first_chunk;
    logic [15:0] chunk_enable;
    logic [15:0] chunk_clock;

    assign first_chunk = armed && !writing && phase == 2'd0 && slipped == MARKER_0;
    assign write_now   = writing || first_chunk;

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n) begin
            armed    <= 1'b0;
            writing  <= 1'b0;
            started  <= 1'b0;
            wr_entry <= '0;
        end else if (starting && (cmd_op == OP_ARM || cmd_op == OP_MARKER)) begin
            armed    <= cmd_op == OP_ARM;
            writing  <= 1'b0;
            started  <= 1'b0;
            wr_entry <= '0;
        end else begin
            if (first_chunk)
                writing <= 1'b1;

            // Started goes to the core with the marker's second chunk, which puts the
            // core's first read of entry 0 about the middle of the time that all
            // lanes hold it. Writing goes on only when the first word was the whole
            // marker.
            if (writing && !started && phase == 2'd1 && slipped == MARKER_1)
                started <= 1'b1;
            if (write_now && phase == 2'd3) begin
                if (writing && marker_seen) begin
                    armed    <= 1'b0;
                    wr_entry <= wr_entry + 2'd1;
                end else if (!armed) begin
                    wr_entry <= wr_entry + 2'd1;
                end else begin
                    writing <= 1'b0;
                    started <= 1'b0;
                end
            end
        end
    end

    logic [63:0] entry [4];

    for (genvar e = 0; e < 4; e++) begin : g_entry
        for (genvar p = 0; p < 4; p++) begin : g_chunk
            logic [15:0] stored;

            assign chunk_enable[4*e + p] = write_now && wr_entry == 2'(e) && phase == 2'(p);

            clock_gate u_gate (.clk(clk2g), .enable(chunk_enable[4*e + p]), .gated(chunk_clock[4*e + p]));

            // storage has no reset: an entry is selected only after it was written
            always_ff @(posedge chunk_clock[4*e + p])
                stored <= slipped;

            assign entry[e][16*p +: 16] = stored;
        end
    end

    always_comb begin
        rd_data = '0;
        for (int e = 0; e < 4; e++)
            rd_data |= entry[e] & {64{rd_select[e]}};
    end

endmodule
