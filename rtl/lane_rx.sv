// Receive lane

module lane_rx (
    input  logic        rst_n,
    input  logic [3:0]  lane_index,

    input  logic        clk2g,
    input  logic [15:0] bits,

    input  logic        clk,
    input  logic        cmd_valid,
    input  logic [3:0]  cmd_lane,
    input  logic [2:0]  cmd_op,
    input  logic [7:0]  cmd_words,
    input  logic [3:0]  cmd_mask,
    input  logic        code_valid,
    input  logic [5:0]  code_target,
    input  logic [2:0]  code_boost,
    input  logic [27:0] code_thr,
    input  logic        tx_prbs,
    input  logic [63:0] tx_common,
    input  logic        rd_start,
    input  logic [3:0]  read_lane,
    input  logic [13:0] count_in,

    output logic        ack,
    output logic [3:0]  decision,
    output logic [13:0] count,
    output logic        flag,
    output logic        started,
    output logic        slip,

    output logic [5:0]  delay_code,
    output logic [2:0]  boost_code,
    output logic [27:0] thr_code,
    output logic [63:0] tx_word,
    output logic [63:0] rx_word
);

    localparam logic [2:0] OP_ONES       = 3'd0;
    localparam logic [2:0] OP_ERR_ALIGN  = 3'd1;
    localparam logic [2:0] OP_ERR_SYNC   = 3'd2;
    localparam logic [2:0] OP_MARKER     = 3'd4;
    localparam logic [2:0] OP_ARM        = 3'd5;
    localparam logic [2:0] OP_ONES_FIRST = 3'd6;
    localparam logic [2:0] OP_DENS       = 3'd7;

    // +1 in symbols 0 to 14, 0 in symbol 15, -1 in symbols 16 to 31
    localparam logic [63:0] MARKER = {32'h0000_0000, 32'h7FFF_FFFF};

    // ==================================================================
    // 2 GHz: input order, symbol slip and the 1:4 gearbox
    logic        rst2g_n;
    logic [1:0]  even_last;
    logic [15:0] ordered, chunk, chunk_prev, slipped;
    logic [2:0]  slip_symbols, slip_2g;
    logic        order, order_2g;
    logic [1:0]  phase;
    logic        swallow_request, swallow_copy, swallow_done, word_div_n, word_clock;
    logic [63:16] gear;

    reset_sync u_rst2g (.clk(clk2g), .rst_n(rst_n), .rst_out_n(rst2g_n));

    // interleave the even and odd slicers, the odd ones first in order 1
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            ordered[4*k + 3 -: 2] = {bits[8 + k], bits[12 + k]};
            if (order_2g)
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

    assign slipped = 16'({chunk, chunk_prev} >> (2 * slip_2g));

    // Count chunks within the word. Holding the count for one cycle moves the word
    // boundary by 8 symbols; the word domain asks for it by a toggle. The word
    // domain's alignment controls are copied here first, so that no path from the
    // word clock reaches the gearbox's logic.
    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n) begin
            phase        <= '0;
            slip_2g      <= '0;
            order_2g     <= 1'b0;
            swallow_copy <= 1'b0;
            swallow_done <= 1'b0;
        end else begin
            slip_2g      <= slip_symbols;
            order_2g     <= order;
            swallow_copy <= swallow_request;
            swallow_done <= swallow_copy;
            if (swallow_copy == swallow_done)
                phase <= phase + 2'd1;
        end
    end

    // The word clock rises on the falling edge after the fourth chunk is written, when
    // the whole word stands in the gearbox and no gearbox flop changes.
    always_ff @(negedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n)
            word_div_n <= 1'b1;
        else
            word_div_n <= phase[1];
    end

    // One clock gate a chunk of the gearbox, in place of a hold multiplexer a bit. The
    // first chunk alternates between two registers, and the word takes the one written
    // last from the second chunk on, so that nothing the word clock takes changes until
    // one and a half lane cycles after it rose.
    logic [31:0] first_chunks;
    logic        first_written, first_read;

    for (genvar p = 1; p < 4; p++) begin : g_gear
        logic gear_clock;

        clock_gate u_gate (.clk(clk2g), .enable(phase == 2'(p)), .gated(gear_clock));

        always_ff @(posedge gear_clock)
            gear[16*p +: 16] <= slipped;
    end

    for (genvar b = 0; b < 2; b++) begin : g_first
        logic        first_clock;
        logic [15:0] stored;

        clock_gate u_gate (.clk(clk2g), .enable(phase == 2'd0 && first_written == 1'(b)),
                           .gated(first_clock));

        always_ff @(posedge first_clock)
            stored <= slipped;

        assign first_chunks[16*b +: 16] = stored;
    end

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n) begin
            first_written <= 1'b0;
            first_read    <= 1'b0;
        end else begin
            if (phase == 2'd0 && swallow_copy == swallow_done)
                first_written <= ~first_written;
            if (phase == 2'd1)
                first_read <= ~first_written;
        end
    end


    // The generated clock is defined on this inverter's output, because the tree
    // builder fails on one defined at the divider flop itself.
`ifdef ASAP7_CELLS
    INVx4_ASAP7_75t_R u_word_clock (.A(word_div_n), .Y(word_clock));
`else
    assign word_clock = ~word_div_n;
`endif

    // ==================================================================
    // word clock: checker, counter, sequencer, marker search and buffer writes
    logic        rstw_n;
    logic [63:0] word;

    // The word clock stands still in reset, so the word domain takes the lane reset
    // from the 2 GHz domain, whose clock runs.
    reset_sync u_rstw (.clk(word_clock), .rst_n(rst2g_n), .rst_out_n(rstw_n));

    // capture the word before any logic, so the gearbox path stays one flop long
    always_ff @(posedge word_clock)
        word <= {gear, first_read ? first_chunks[31:16] : first_chunks[15:0]};

    // command fields, held by the core side from the request to the acknowledge
    logic [2:0]  op;
    logic [7:0]  words;
    logic [3:0]  mask;
    logic        req_core, req_sync, req_seen;

    sync_bits u_req_sync (.clk(word_clock), .rst_n(rstw_n), .d(req_core), .q(req_sync));

    typedef enum logic [3:0] {
        L_IDLE, L_DISCARD, L_SETTLE, L_SYNC, L_VERIFY, L_COUNT, L_MARK_WAIT, L_MARK_LOOK, L_DONE
    } lane_state_t;

    lane_state_t state;
    logic [7:0]  timer;
    logic [1:0]  attempt;
    logic        last_try, order_known;
    logic [2:0]  base_slip;
    logic        base_order;
    logic [5:0]  tries;
    logic [1:0]  part;
    logic        starting, chk_sync, chk_ones, counting, last_part, mismatch, marker_seen;
    logic        ack_word, flag_word;
    logic [63:0] counted;

    assign starting    = state == L_IDLE && req_sync != req_seen;
    assign chk_sync    = state == L_SYNC;
    assign chk_ones    = op == OP_ONES || op == OP_ONES_FIRST || op == OP_DENS;
    assign counting    = state == L_COUNT;
    assign last_part   = op == OP_DENS ? part == 2'd1 : (!chk_ones || part == 2'd3);
    assign marker_seen = state == L_MARK_LOOK && word == MARKER;

    pam3_prbs_chk u_chk (
        .clk(word_clock), .word(word), .sync(chk_sync),
        .count_ones(chk_ones), .mismatch(mismatch), .counted(counted)
    );

    // One counter serves the slicers in turn. A ones count runs one window for
    // each slicer (each pair of upper or lower slicers in a density count) and
    // keeps whether it passed its goal; an error count keeps whether each slicer
    // erred, and counts the errors of the slicers in the mask.
    logic [6:0]  increment;
    logic [3:0]  erred, erred_q;
    logic        counted_q, window_end_q;
    logic [1:0]  part_q;

    // Bit 4j + 1 of a word is the upper decision of symbol 2j, 4j its lower one, and
    // 4j + 3 and 4j + 2 those of symbol 2j + 1. Symbol 0 comes from an odd slicer when
    // the slip is odd, which swaps the even and odd slicers.
    localparam logic [7:0] POSITION = {2'd2, 2'd3, 2'd0, 2'd1};

    logic [3:0] on;
    logic [4:0] in_class [4];


    always_comb begin
        for (int s = 0; s < 4; s++) begin
            if (op == OP_DENS)
                on[s] = part[0] == s[0];
            else if (chk_ones)
                on[s] = part == 2'(s);
            else
                on[s] = mask[s];
        end
        increment = '0;
        for (int c = 0; c < 4; c++) begin
            in_class[c] = '0;
            for (int j = 0; j < 16; j++)
                in_class[c] = in_class[c] + 5'(counted[4*j + POSITION[2*c +: 2]]);
            if (on[c ^ {slip_symbols[0], 1'b0}])
                increment = increment + 7'(in_class[c]);
        end
        for (int d = 0; d < 4; d++)
            erred[d] = in_class[d ^ {slip_symbols[0], 1'b0}] != 5'd0;
    end

    // A ones count adds, for each word, its ones less the goal's share of a word: half
    // of the 16 decisions of one slicer, 6 of the 32 of both upper slicers, 10 of the
    // 32 of both lower ones. A window passes its goal when the sum ends above 0 (at or
    // above 0 for the lower slicers), so it starts at -1 or 0 and only its sign is read.
    logic [4:0]         share, share_q;
    logic [6:0]         increment_q;
    logic signed [14:0] count_word, counted_sum;
    logic [3:0]         decision_word;
    logic               last_of_part;

    assign last_of_part = op == OP_DENS ? part_q == 2'd1 : (!chk_ones || part_q == 2'd3);

    function automatic logic signed [14:0] window_start(input logic [1:0] of_part);
        return (chk_ones && !(op == OP_DENS && of_part[0])) ? -15'sd1 : 15'sd0;
    endfunction

    always_comb begin
        if (!chk_ones)
            share = 5'd0;
        else if (op != OP_DENS)
            share = 5'd8;
        else
            share = part[0] ? 5'd20 : 5'd12;
    end

    // The word's ones are registered and taken into the sum a word later, which keeps
    // the adders of the count off the path of the ones.
    always_comb begin
        logic signed [7:0] excess;
        excess      = $signed({1'b0, increment_q}) - $signed({3'b000, share_q});
        counted_sum = count_word + 15'(excess);
    end

    always_ff @(posedge word_clock) begin
        increment_q <= increment;
        share_q     <= share;
        erred_q  <= erred;
        part_q   <= part;
    end

    always_ff @(posedge word_clock or negedge rstw_n) begin
        if (!rstw_n) begin
            counted_q    <= 1'b0;
            window_end_q <= 1'b0;
        end else begin
            counted_q    <= counting;
            window_end_q <= counting && timer == 8'd1;
        end
    end

    always_ff @(posedge word_clock or negedge rstw_n) begin
        if (!rstw_n) begin
            count_word    <= '0;
            decision_word <= '0;
        end else if (starting) begin
            count_word    <= window_start(2'd0);
            decision_word <= '0;
        end else if (counted_q) begin
            count_word <= counted_sum;
            if (window_end_q && chk_ones) begin
                if (!counted_sum[14])
                    decision_word[op == OP_DENS ? {1'b0, part_q[0]} : part_q] <= 1'b1;
                if (!last_of_part)
                    count_word <= window_start(part_q + 2'd1);
            end
            if (!chk_ones)
                decision_word <= decision_word | erred_q;
        end
    end

    // sequencer, timers in words
    logic swallow_toggle;

    assign swallow_request = swallow_toggle;

    always_ff @(posedge word_clock or negedge rstw_n) begin
        if (!rstw_n) begin
            state          <= L_IDLE;
            req_seen       <= 1'b0;
            timer          <= '0;
            attempt        <= '0;
            last_try       <= 1'b0;
            order_known    <= 1'b0;
            base_slip      <= '0;
            base_order     <= 1'b0;
            slip_symbols   <= '0;
            order          <= 1'b0;
            swallow_toggle <= 1'b0;
            tries          <= '0;
            part           <= '0;
            ack_word       <= 1'b0;
            flag_word      <= 1'b0;
        end else begin
            case (state)
                L_IDLE: begin
                    if (req_sync != req_seen) begin
                        req_seen  <= req_sync;
                        timer     <= 8'd4;
                        flag_word <= 1'b0;
                        part      <= '0;
                        state     <= L_DISCARD;
                        if (op == OP_ARM) begin
                            flag_word <= 1'b1;
                            state     <= L_DONE;
                        end
                        if (op == OP_ONES_FIRST)
                            order_known <= 1'b0;
                        if (op == OP_MARKER)
                            tries <= '0;
                    end
                end

                // drop the words in flight
                L_DISCARD: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        case (op)
                            OP_ERR_ALIGN, OP_ERR_SYNC: begin
                                attempt    <= '0;
                                base_slip  <= slip_symbols;
                                base_order <= order;
                                last_try   <= 1'b0;
                                state      <= L_SYNC;
                            end
                            OP_MARKER: begin
                                timer <= 8'd2;
                                state <= L_MARK_WAIT;
                            end
                            default: begin
                                timer <= words;
                                if (words == 8'd0)
                                    state <= L_DONE;
                                else
                                    state <= L_COUNT;
                            end
                        endcase
                    end
                end

                // Seed the checker from one word and compare the next with its
                // prediction. A mismatch on an aligning count moves to the next of the
                // four pair phase and slicer order choices; when none verifies, the
                // first is kept and counted. Once a choice has verified in this
                // training, the slicer order is known and only the pair phase is
                // tried again. A synchronising count searches the same way until an
                // order has verified.
                L_SYNC: state <= L_VERIFY;

                L_VERIFY: begin
                    if (!mismatch) begin
                        flag_word   <= 1'b1;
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
                        slip_symbols <= base_slip;
                        order        <= base_order;
                        last_try     <= 1'b1;
                        timer        <= 8'd2;
                        state        <= L_SETTLE;
                    end else begin
                        attempt      <= attempt + 2'd1;
                        slip_symbols <= {base_slip[2:1], base_slip[0] ^ ~attempt[0]};
                        order        <= base_order ^ (attempt[1] ^ attempt[0]);
                        timer        <= 8'd2;
                        state        <= L_SETTLE;
                    end
                end

                // let the new alignment through the gearbox
                L_SETTLE: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1)
                        state <= L_SYNC;
                end

                L_COUNT: begin
                    timer <= timer - 8'd1;
                    if (timer == 8'd1) begin
                        part  <= part + 2'd1;
                        timer <= words;
                        if (last_part)
                            state <= L_DONE;
                    end
                end

                // Slip one symbol at a time over all 32 offsets of one slicer order,
                // then of the other. The frame repeats every 4 words.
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
                        flag_word   <= 1'b1;
                        order_known <= 1'b1;
                        state       <= L_DONE;
                    end else if (timer == 8'd1) begin
                        if (tries == 6'd63) begin
                            state <= L_DONE;
                        end else begin
                            tries        <= tries + 6'd1;
                            slip_symbols <= slip_symbols + 3'd1;
                            if (slip_symbols == 3'd7)
                                swallow_toggle <= ~swallow_toggle;
                            if (tries[4:0] == 5'd31)
                                order <= ~order;
                            timer <= 8'd2;
                            state <= L_MARK_WAIT;
                        end
                    end
                end

                // Wait a word for the last increment to reach the count, then acknowledge
                // with the request level, so that a dropped request cannot leave the
                // two sides out of step.
                L_DONE: begin
                    if (!counted_q) begin
                        ack_word <= req_seen;
                        state    <= L_IDLE;
                    end
                end

                default: state <= L_IDLE;
            endcase
        end
    end

    // Received words enter a 4-entry elastic buffer from the marker on, entry 0
    // first. The core reads every lane's entry in the same cycle, a fixed lag after
    // the last lane has started, so no pointer is synchronised back.
    logic       armed, writing, first_word, write_now;
    logic [2:0] written, written_gray;
    logic [3:0] entry_enable, entry_clock;

    assign first_word = armed && !writing && word == MARKER;
    assign write_now  = writing || first_word;

    always_ff @(posedge word_clock or negedge rstw_n) begin
        if (!rstw_n) begin
            armed        <= 1'b0;
            writing      <= 1'b0;
            started      <= 1'b0;
            written      <= '0;
            written_gray <= '0;
        end else if (starting && (op == OP_ARM || op == OP_MARKER)) begin
            armed        <= op == OP_ARM;
            writing      <= 1'b0;
            started      <= 1'b0;
            written      <= '0;
            written_gray <= '0;
        end else if (write_now) begin
            armed        <= 1'b0;
            writing      <= 1'b1;
            started      <= 1'b1;
            written      <= written + 3'd1;
            written_gray <= (written + 3'd1) ^ ((written + 3'd1) >> 1);
        end
    end

    logic [255:0] entries;

    for (genvar e = 0; e < 4; e++) begin : g_entry
        logic [63:0] stored;

        assign entry_enable[e] = write_now && written[1:0] == 2'(e);

        clock_gate u_gate (.clk(word_clock), .enable(entry_enable[e]), .gated(entry_clock[e]));

        // storage has no reset: an entry is read only after it was written
        always_ff @(posedge entry_clock[e])
            stored <= word;

        assign entries[64*e +: 64] = stored;
    end

    // ==================================================================
    // core clock: command and code registers, delay walk, results, transmit
    // words and buffer reads
    logic rstc_n, for_me;

    reset_sync u_rstc (.clk(clk), .rst_n(rst_n), .rst_out_n(rstc_n));

    assign for_me = cmd_lane == lane_index;

    // command fields, loaded only while no count runs
    logic command_load, command_clock, pending;

    assign command_load = cmd_valid && for_me;

    clock_gate u_command_gate (.clk(clk), .enable(command_load), .gated(command_clock));

    always_ff @(posedge command_clock) begin
        op    <= cmd_op;
        words <= cmd_words;
        mask  <= cmd_mask;
    end

    // Codes. Their gate stays open in reset, where they load the reset codes, so the
    // flops need no reset of their own.
    logic        code_load, code_clock;
    logic [5:0]  target;

    assign code_load = (code_valid && for_me) || !rstc_n;

    clock_gate u_code_gate (.clk(clk), .enable(code_load), .gated(code_clock));

    always_ff @(posedge code_clock) begin
        target     <= rstc_n ? code_target : 6'd32;
        boost_code <= rstc_n ? code_boost : 3'd0;
        thr_code   <= rstc_n ? code_thr : {4{7'd64}};
    end

    // Walk the delay one code toward its target every fourth cycle, and send a
    // request on once the delay is there.
    logic [1:0] walk;
    logic [5:0] delay, delay_next;

    always_comb begin
        delay_next = delay;
        if (walk == 2'd0 && delay < target)
            delay_next = delay + 6'd1;
        else if (walk == 2'd0 && delay > target)
            delay_next = delay - 6'd1;
    end

    always_ff @(posedge clk or negedge rstc_n) begin
        if (!rstc_n) begin
            walk       <= '0;
            delay      <= 6'd32;
            delay_code <= 6'd32 ^ 6'd16;
            pending    <= 1'b0;
            req_core   <= 1'b0;
        end else begin
            walk       <= walk + 2'd1;
            delay      <= delay_next;
            delay_code <= delay_next ^ (delay_next >> 1);
            if (command_load) begin
                pending <= 1'b1;
            end else if (pending && delay == target) begin
                pending  <= 1'b0;
                req_core <= ~req_core;
            end
        end
    end

    // Results. The word side holds them from its acknowledge to the next request,
    // so they are loaded when the synchronised acknowledge changes.
    logic ack_sync;

    sync_bits u_ack_sync (.clk(clk), .rst_n(rstc_n), .d(ack_word), .q(ack_sync));

    always_ff @(posedge clk or negedge rstc_n) begin
        if (!rstc_n) begin
            ack      <= 1'b0;
            decision <= '0;
            flag     <= 1'b0;
        end else if (ack_sync != ack) begin
            ack      <= ack_sync;
            decision <= decision_word;
            flag     <= flag_word;
        end
    end

    // The counts of all lanes pass along a chain of registers, one a lane, to the core.
    // The lane that the core reads puts its own count in; the count is read while no
    // count runs, so it is stable here.
    always_ff @(posedge clk or negedge rstc_n) begin
        if (!rstc_n)
            count <= '0;
        else
            count <= (read_lane == lane_index) ? count_word[13:0] : count_in;
    end

    // Transmit words: every lane sends the same PRBS-15 from a seed of its own, which
    // puts it 12 * SLOT bits ahead of lane 0. The word register takes the state's next
    // value, so a word follows the core's pattern bits one cycle later.
    localparam logic [63:0] SLOT = {4'd9, 4'd3, 4'd15, 4'd11, 4'd6, 4'd1, 4'd10, 4'd13,
                                    4'd4, 4'd7, 4'd12, 4'd2, 4'd5, 4'd8, 4'd14, 4'd0};

    function automatic logic [14:0] advanced(input logic [14:0] state, input int steps);
        logic [14:0] value;
        value = state;
        for (int n = 0; n < steps; n++)
            value = {value[13:0], value[14] ^ value[13]};
        return value;
    endfunction

    function automatic logic [16*15-1:0] seed_table();
        logic [16*15-1:0] table_bits;
        for (int l = 0; l < 16; l++)
            table_bits[15*l +: 15] = advanced(15'h7FFF, 12 * int'(SLOT[4*l +: 4]));
        return table_bits;
    endfunction

    localparam logic [16*15-1:0] SEEDS = seed_table();

    logic [14:0] tx_state, tx_state_d, tx_stepped;
    logic [47:0] tx_bits;
    logic [63:0] tx_mapped;
    logic        prbs_was_on;
    logic [47:0] unused_bits;

    prbs15_ext #(.BITS(48), .STEP(48)) u_step (.state(tx_state), .bits(unused_bits), .state_next(tx_stepped));

    always_comb begin
        if (!tx_prbs)
            tx_state_d = '0;
        else if (!prbs_was_on)
            tx_state_d = SEEDS[15*lane_index +: 15];
        else
            tx_state_d = tx_stepped;
    end

    prbs15_ext #(.BITS(48), .STEP(48)) u_ext (.state(tx_state_d), .bits(tx_bits), .state_next());
    pam3_map #(.PAIRS(16)) u_map (.bits(tx_bits), .word(tx_mapped));

    // No reset: in reset the core sends no PRBS, so the state and the word load at once.
    always_ff @(posedge clk) begin
        prbs_was_on <= tx_prbs;
        tx_state    <= tx_state_d;
        tx_word     <= tx_mapped | tx_common;
    end

    // Buffer reads: entry 0 on rd_start, then one entry a cycle. The watch compares
    // the synchronised count of written words with the count read; both start at the
    // marker, and any distance outside 1 to 3 words raises the sticky flag.
    logic [2:0] written_sync, written_core, read_count, distance;
    logic       reading, rearm;

    sync_bits #(.WIDTH(3)) u_written_sync (.clk(clk), .rst_n(rstc_n), .d(written_gray), .q(written_sync));

    always_comb begin
        written_core[2] = written_sync[2];
        written_core[1] = written_sync[2] ^ written_sync[1];
        written_core[0] = written_sync[2] ^ written_sync[1] ^ written_sync[0];
    end

    assign rearm    = command_load && (cmd_op == OP_ARM || cmd_op == OP_MARKER);
    assign distance = written_core - (rd_start ? 3'd0 : read_count);

    always_ff @(posedge clk or negedge rstc_n) begin
        if (!rstc_n) begin
            reading    <= 1'b0;
            read_count <= '0;
            slip       <= 1'b0;
        end else if (rearm) begin
            reading    <= 1'b0;
            read_count <= '0;
            slip       <= 1'b0;
        end else if (rd_start || reading) begin
            reading    <= 1'b1;
            read_count <= (rd_start ? 3'd0 : read_count) + 3'd1;
            if (distance == 3'd0 || distance > 3'd3)
                slip <= 1'b1;
        end
    end

    // The word register loads 0 while nothing is read, which also clears it in reset.
    logic [3:0] read_select;

    always_comb begin
        read_select = '0;
        if (rd_start)
            read_select[0] = 1'b1;
        else if (reading)
            read_select[read_count[1:0]] = 1'b1;
    end

    always_ff @(posedge clk)
        rx_word <= (entries[63:0] & {64{read_select[0]}}) | (entries[127:64] & {64{read_select[1]}})
                   | (entries[191:128] & {64{read_select[2]}}) | (entries[255:192] & {64{read_select[3]}});

endmodule
