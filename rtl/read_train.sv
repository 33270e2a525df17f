// Read training

module read_train #(
    parameter int LANES = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [2:0]          phase,
    input  logic                abort,
    input  logic [7:0]          coarse_words,
    input  logic [7:0]          edge_words,
    output logic                done,
    output logic [2:0]          fail,
    output logic [LANES-1:0]    fail_mask,

    output logic                cmd_valid,
    output logic [3:0]          cmd_lane,
    output logic [2:0]          cmd_op,
    output logic [7:0]          cmd_words,
    output logic                code_valid,
    output logic [5:0]          code_target,
    output logic [2:0]          code_boost,
    output logic [27:0]         code_thr,
    input  logic [LANES-1:0]    lane_ack,
    input  logic [4*LANES-1:0]  lane_decision,
    input  logic [LANES-1:0]    lane_flag,
    input  logic [LANES-1:0]    lanes_started,

    input  logic                code_write,
    input  logic                thr_write,
    input  logic [31:0]         write_data,

    input  logic [3:0]          read_lane,
    output logic [27:0]         read_zero,
    output logic [27:0]         read_thr,
    output logic [5:0]          read_target,
    output logic [2:0]          read_boost,
    output logic [7:0]          read_height,

    output logic [1:0]          tx_sel,
    output logic                arm_done
);

    localparam logic [2:0] PH_ZERO    = 3'd2;
    localparam logic [2:0] PH_COARSE  = 3'd3;
    localparam logic [2:0] PH_EDGE    = 3'd4;
    localparam logic [2:0] PH_FINE    = 3'd5;
    localparam logic [2:0] PH_ALIGN   = 3'd6;

    localparam logic [2:0] OP_ONES       = 3'd0;
    localparam logic [2:0] OP_ERR_ALIGN  = 3'd1;
    localparam logic [2:0] OP_ERR_SYNC   = 3'd2;
    localparam logic [2:0] OP_ERR_KEEP   = 3'd3;
    localparam logic [2:0] OP_MARKER     = 3'd4;
    localparam logic [2:0] OP_ARM        = 3'd5;
    localparam logic [2:0] OP_ONES_FIRST = 3'd6;
    localparam logic [2:0] OP_DENS       = 3'd7;

    localparam logic [1:0] TX_MIDDLE = 2'd0;
    localparam logic [1:0] TX_PRBS   = 2'd1;
    localparam logic [1:0] TX_FRAME  = 2'd2;
    localparam logic [1:0] TX_MARKER = 2'd3;

    localparam logic [2:0] FAIL_ZERO_END  = 3'd4;
    localparam logic [2:0] FAIL_NO_EYE    = 3'd5;
    localparam logic [2:0] FAIL_NO_MARKER = 3'd6;

    // ------------------------------------------------------------------
    // Per-lane state that only the update datapath uses sits in a ring of LANES
    // records, which turns by one record a visit, so the record of the lane
    // being visited is always at its head. A record holds the zero-trim codes,
    // the three best codes of the coarse sweep (valid, boost code, first and last
    // point of the error-free run, density distances of the upper and lower
    // slicers), a region that each stage uses for its own work, the chosen code,
    // its eye height and its centred thresholds.
    localparam int ZERO     = 0;
    localparam int TOPS     = 28;
    localparam int REGION   = 100;
    localparam int PICK     = 133;
    localparam int HEIGHT   = 135;
    localparam int PICK_THR = 143;
    localparam int RECORD   = 171;

    logic [RECORD-1:0] ring [LANES];
    logic [RECORD-1:0] head, head_next;

    // ------------------------------------------------------------------
    // steps of the sequence; one step is one visit of every lane
    typedef enum logic [4:0] {
        T_IDLE, T_ZERO_INIT, T_ZERO, T_COARSE_INIT, T_DENS, T_POINT,
        T_EDGE_INIT, T_EDGE_START, T_EDGE_UP, T_EDGE_DOWN,
        T_FINE_INIT, T_FINE, T_FINE_CENTRE,
        T_ALIGN_MARK, T_ALIGN_CHECK, T_ALIGN_FLUSH, T_ALIGN_ARM, T_ALIGN_SEND, T_ALIGN_WAIT,
        T_MEASURE, T_MEASURE_DONE, T_UNWIND
    } step_t;

    step_t      step;
    logic [3:0] lane;
    logic [2:0] sar;
    logic [2:0] code_index;
    logic [3:0] point;
    logic       sweep_down;
    logic [1:0] candidate;
    logic       final_search;
    logic [3:0] fine_sweeps;
    logic       all_finished;
    logic [5:0] flush_timer;

    // A lane toggles its acknowledge once for each request that it was sent.
    logic [LANES-1:0] issued;

    // Each record's codes are the working copy of the codes that the lane holds. They
    // have a reset, since RX_OVR applies them without any training.
    logic [36:0]              codes_first;
    logic [37*(LANES-1)-1:0] codes_rest;
    logic [36:0] codes_head, codes_next;
    logic [LANES-2:0] known;

    localparam logic [36:0] RESET_CODES = {{4{7'd64}}, 3'd0, 6'd32};

    // Decodes of the step and of the bisection's trial bit, a cycle late. A visit never
    // comes in the cycle after they change, because it waits for base_fresh.
    logic [6:0] trial_bit, next_bit, above_trial;
    logic       edge_up;

    // resent marker, and its wait
    logic       resent;
    logic [6:0] wait_timer;

    // ------------------------------------------------------------------
    // the visited lane's inputs
    logic [3:0]  decided_bits;
    logic [27:0] thr_now;
    logic [5:0]  target_now;
    logic        outstanding;
    logic        waiting_q, flag_q, base_fresh;
    logic [27:0] base_q;
    logic [3:0]  decision_q;

    // A register read shares the datapath's multiplexers while no step runs. Its
    // ring record is the head, because the idle ring turns to the selected lane.
    logic [3:0]        selected;
    logic              zero_known, height_known;

    assign selected = (step == T_IDLE) ? read_lane : lane;

    always_comb begin
        decided_bits = decision_q;
        thr_now      = codes_head[36:9];
        target_now   = codes_head[5:0];
        outstanding  = waiting_q;
        read_thr     = thr_now;
        read_target  = target_now;
        read_boost   = codes_head[8:6];
        read_zero    = zero_known ? head[ZERO +: 28] : {4{7'd64}};
        read_height  = height_known ? head[HEIGHT +: 8] : 8'd0;
    end


    // ------------------------------------------------------------------
    // arithmetic of one slicer

    // One step of a bisection: keep or drop the trial bit, then try the next one. The
    // bit masks of the step come from registers (see below).
    function automatic logic [6:0] bisect(input logic [6:0] decided, input logic keep);
        return (keep ? decided | trial_bit : decided) | next_bit;
    endfunction

    // Bits above the trial bit of a distance, from the code it gave. A code clamped
    // at the DAC's end still yields them, and its trial bit reads 0.
    function automatic logic [6:0] decided_of(input logic [6:0] distance);
        return distance & above_trial;
    endfunction

    // a code moved up or down by a distance, clamped to the DAC
    function automatic logic [6:0] moved(input logic [6:0] base, input logic [6:0] distance,
                                         input logic up);
        logic [7:0] sum;
        sum = up ? {1'b0, base} + {1'b0, distance} : {1'b0, base} - {1'b0, distance};
        return !sum[7] ? sum[6:0] : (up ? 7'd127 : 7'd0);
    endfunction

    // Middle between the upper edge, span above the lower one, and the lower edge, kept
    // below the origin, which never lies below code 0.
    function automatic logic [6:0] centred(input logic [6:0] origin, input logic [6:0] span,
                                           input logic [6:0] kept);
        logic [8:0] half, sum;
        half = 9'($signed({2'b00, span} - {2'b00, kept}) >>> 1);
        sum  = {2'b00, origin} + half;
        return sum[8] ? 7'd0 : (sum[7] ? 7'd127 : sum[6:0]);
    endfunction

    function automatic logic [7:0] lowest(input logic [7:0] a, input logic [7:0] b);
        return (a < b) ? a : b;
    endfunction

    function automatic logic [5:0] coarse_delay(input logic [3:0] index);
        return {index, 2'b10};
    endfunction

    // middle of the coarse points low to high, 2 (low + high) + 2
    function automatic logic [5:0] run_centre(input logic [3:0] low, input logic [3:0] high);
        logic [4:0] sum;
        sum = {1'b0, low} + {1'b0, high};
        return {sum, 1'b0} + 6'd2;
    endfunction

    function automatic logic [23:0] top_at(input logic [71:0] tops, input logic [1:0] index);
        case (index)
            2'd0:    return tops[23:0];
            2'd1:    return tops[47:24];
            default: return tops[71:48];
        endcase
    endfunction

    // ------------------------------------------------------------------
    // The update datapath: one lane a cycle, all four of its slicers at once
    logic        visit, visit_done, visit_finished;
    logic        request;
    logic [2:0]  request_op;
    logic [7:0]  request_words;
    logic [27:0] thr_next;
    logic [2:0]  boost_next;
    logic [5:0]  target_next;
    logic        lane_fails;

    // A visit waits for the lane's last count.
    assign visit = step != T_IDLE && step != T_ALIGN_FLUSH && step != T_ALIGN_WAIT
                   && (step == T_UNWIND || (!outstanding && base_fresh));

    // fields of the head record and of the candidates
    logic [27:0] zero, pick_thr, base, span_up;
    logic [71:0] tops;
    logic [32:0] region;
    logic [1:0]  pick;
    logic [7:0]  height_kept;
    logic [23:0] chosen, picked, next_candidate;

    // coarse region
    logic [4:0] top_area [3];
    logic [4:0] area;
    logic       run_on;
    logic [3:0] run_start, best_low, best_high;

    // fine region
    logic       side, finished;
    logic [2:0] steps;
    logic [5:0] fine_low, fine_high;

    always_comb begin
        zero        = head[ZERO +: 28];
        tops        = head[TOPS +: 72];
        region      = head[REGION +: 33];
        pick        = head[PICK +: 2];
        height_kept = head[HEIGHT +: 8];
        pick_thr    = head[PICK_THR +: 28];
        chosen      = top_at(tops, candidate);
        picked      = top_at(tops, pick);
        next_candidate = top_at(tops, candidate + 2'd1);

        top_area[0] = region[32:28];
        top_area[1] = region[27:23];
        top_area[2] = region[22:18];
        area        = region[17:13];
        run_on      = region[12];
        run_start   = region[11:8];
        best_low    = region[7:4];
        best_high   = region[3:0];

        side      = region[16];
        steps     = region[15:13];
        finished  = region[12];
        fine_low  = region[11:6];
        fine_high = region[5:0];

        span_up = region[27:0];

        base = base_q;
    end

    always_comb begin
        logic [6:0]  distance, decided, kept, origin;
        logic [7:0]  height, total;
        logic        keep, up, clean, taken, last_point, closed, lower;
        logic [31:0] totals;

        logic [3:0]  low, high;
        logic [23:0] entry;
        logic [32:0] region_next;
        logic [27:0] span_next;
        logic [6:0]  dens_kept [2];
        logic [27:0] move_from, move_by, centred_thr;
        logic [3:0]  move_up;
        logic        move_on;

        head_next     = head;
        region_next   = region;
        span_next     = span_up;
        request       = 1'b0;
        request_op    = OP_ONES;
        request_words = coarse_words;
        boost_next    = codes_head[8:6];
        target_next   = target_now;
        thr_next      = thr_now;
        lane_fails    = 1'b0;
        clean         = decided_bits == 4'b0000;
        last_point    = point == (sweep_down ? 4'd0 : 4'd15);
        height        = 8'hFF;
        taken         = 1'b0;
        closed        = 1'b0;
        lower         = 1'b0;
        totals        = '0;
        low           = '0;
        high          = '0;
        entry         = '0;
        distance      = '0;
        decided       = '0;
        kept          = '0;
        origin        = '0;
        keep          = 1'b0;
        up            = 1'b0;
        total         = '0;
        move_from     = zero;
        move_by       = '0;
        move_up       = 4'b0101;
        move_on       = 1'b0;
        centred_thr   = '0;

        // Density distances: one for both upper slicers, from ue, and one for both
        // lower ones, from le
        for (int p = 0; p < 2; p++) begin
            distance     = p == 0 ? thr_now[6:0] - zero[6:0] : zero[13:7] - thr_now[13:7];
            dens_kept[p] = bisect(decided_of(distance),
                                  p == 0 ? decided_bits[0] : !decided_bits[1]);
        end

        case (step)
            // zero trim: bisect every threshold from 0 to half ones
            T_ZERO_INIT: begin
                thr_next   = {4{7'd64}};
                request    = 1'b1;
                request_op = OP_ONES_FIRST;
            end

            T_ZERO: begin
                for (int s = 0; s < 4; s++)
                    thr_next[7*s +: 7] = bisect(decided_of(thr_now[7*s +: 7]), decided_bits[s]);
                request = sar != 3'd0;
                if (sar == 3'd0) begin
                    head_next[ZERO +: 28] = thr_next;
                    for (int s = 0; s < 4; s++)
                        if (thr_next[7*s +: 7] == 7'd0 || thr_next[7*s +: 7] == 7'd127)
                            lane_fails = 1'b1;
                end
            end

            // Density search of each code: upper thresholds a distance above their
            // zero-trim code and lower ones below it, one distance for the two
            // phases, so that 6/16 of the decisions of both upper slicers are ones
            // and 10/16 of both lower ones.
            T_COARSE_INIT: begin
                boost_next  = '0;
                target_next = coarse_delay(4'd0);
                move_by = {4{7'd32}};
                move_on = 1'b1;
                head_next[TOPS + 23] = 1'b0;
                head_next[TOPS + 47] = 1'b0;
                head_next[TOPS + 71] = 1'b0;
                region_next = '0;
                request     = 1'b1;
                request_op  = OP_DENS;
            end

            T_DENS: begin
                move_by = {dens_kept[1], dens_kept[0], dens_kept[1], dens_kept[0]};
                move_on = 1'b1;
                request    = 1'b1;
                request_op = (sar == 3'd0) ? OP_ERR_ALIGN : OP_DENS;
            end

            // coarse point: track the error-free area and the longest error-free run
            T_POINT: begin
                if (clean) begin
                    low  = run_on && run_start < point ? run_start : point;
                    high = run_on && run_start > point ? run_start : point;
                    if (area == 5'd0 || high - low > best_high - best_low) begin
                        region_next[7:4] = low;
                        region_next[3:0] = high;
                    end
                    if (!run_on)
                        region_next[11:8] = point;
                    region_next[17:13] = area + 5'd1;
                    region_next[12]    = 1'b1;
                end else begin
                    region_next[12] = 1'b0;
                end

                if (!last_point) begin
                    target_next = coarse_delay(sweep_down ? point - 4'd1 : point + 4'd1);
                    request     = 1'b1;
                    request_op  = OP_ERR_ALIGN;
                end else begin
                    // keep the three codes with the largest area, earlier codes first on ties
                    entry = {region_next[17:13] != 5'd0, code_index, region_next[7:4], region_next[3:0],
                             6'(thr_now[6:0] - zero[6:0]), 6'(zero[13:7] - thr_now[13:7])};
                    if (region_next[17:13] > top_area[0]) begin
                        head_next[TOPS +: 72] = {tops[47:0], entry};
                        region_next[32:18]    = {region_next[17:13], top_area[0], top_area[1]};
                    end else if (region_next[17:13] > top_area[1]) begin
                        head_next[TOPS +: 72] = {tops[47:24], entry, tops[23:0]};
                        region_next[27:18]    = {region_next[17:13], top_area[1]};
                    end else if (region_next[17:13] > top_area[2]) begin
                        head_next[TOPS +: 72] = {entry, tops[47:0]};
                        region_next[22:18]    = region_next[17:13];
                    end

                    // the next code starts its density search where this one ended
                    if (code_index == 3'd7) begin
                        lane_fails = region_next[32:28] == 5'd0;
                    end else begin
                        boost_next = code_index + 3'd1;
                        move_by    = {4{7'd32}};
                        move_on    = 1'b1;
                        request    = 1'b1;
                        request_op = OP_DENS;
                    end
                    region_next[17:12] = '0;
                end
            end

            // ----------------------------------------------------------
            // edge search of the three best codes, and the final one in the fine stage
            T_EDGE_INIT: begin
                boost_next  = chosen[22:20];
                target_next = run_centre(chosen[19:16], chosen[15:12]);
                thr_next    = base;
                head_next[PICK +: 2]   = '0;
                head_next[HEIGHT +: 8] = '0;
                request       = 1'b1;
                request_op    = OP_ERR_ALIGN;
                request_words = edge_words;
            end

            // The start point only resynchronises the checker; its counts are not used.
            T_EDGE_START: begin
                move_from = base;
                move_by   = {4{7'd64}};
                move_up   = 4'b1111;
                move_on   = 1'b1;
                request       = 1'b1;
                request_op    = OP_ERR_KEEP;
                request_words = edge_words;
            end

            // Bisect the distance of every threshold from its start to its upper
            // error edge, then to its lower one. The last step ranks the code by
            // the smallest height of its four slicers and keeps the middle between
            // the edges of every slicer.
            T_EDGE_UP, T_EDGE_DOWN: begin
                up        = edge_up;
                move_from = base;
                move_up   = {4{up && sar != 3'd0}};
                move_on   = sar != 3'd0 || up;
                for (int s = 0; s < 4; s++) begin
                    origin   = base[7*s +: 7];
                    distance = up ? thr_now[7*s +: 7] - origin : origin - thr_now[7*s +: 7];
                    decided  = decided_of(distance);
                    keep     = !decided_bits[s] && (distance & trial_bit) != 7'd0;
                    kept     = bisect(decided, keep);
                    total    = {1'b0, span_up[7*s +: 7]} + {1'b0, kept};
                    totals[8*s +: 8] = total;
                    if (total == 8'd0)
                        closed = 1'b1;
                    if (total <= height_kept)
                        lower = 1'b1;
                    move_by[7*s +: 7]     = (sar != 3'd0) ? kept : 7'd64;
                    centred_thr[7*s +: 7] = centred(origin, span_up[7*s +: 7], kept);
                    if (up && sar == 3'd0)
                        span_next[7*s +: 7] = kept;
                end
                region_next = {5'd0, span_next};
                if (!move_on)
                    thr_next = centred_thr;
                height = lowest(lowest(totals[7:0], totals[15:8]), lowest(totals[23:16], totals[31:24]));
                taken  = chosen[23] && !closed && !lower;

                if (sar != 3'd0 || up) begin
                    request       = 1'b1;
                    request_op    = OP_ERR_KEEP;
                    request_words = edge_words;
                end else if (final_search) begin
                    head_next[HEIGHT +: 8] = height;
                    lane_fails = closed;
                end else begin
                    if (taken) begin
                        head_next[PICK +: 2]      = candidate;
                        head_next[HEIGHT +: 8]    = height;
                        head_next[PICK_THR +: 28] = centred_thr;
                    end
                    if (candidate == 2'd2) begin
                        lane_fails = !taken && height_kept == 8'd0;
                    end else begin
                        boost_next  = next_candidate[22:20];
                        target_next = run_centre(next_candidate[19:16], next_candidate[15:12]);
                        move_from = zero;
                        move_by   = {1'b0, next_candidate[5:0], 1'b0, next_candidate[11:6],
                                     1'b0, next_candidate[5:0], 1'b0, next_candidate[11:6]};
                        move_up   = 4'b0101;
                        move_on   = 1'b1;
                        request       = 1'b1;
                        request_op    = OP_ERR_ALIGN;
                        request_words = edge_words;
                    end
                end
            end

            // ----------------------------------------------------------
            // Fine sweep: from each end of the chosen code's run, step the delay
            // outward to its error edge, at most five points a side.
            T_FINE_INIT: begin
                boost_next  = picked[22:20];
                target_next = coarse_delay(picked[19:16]);
                thr_next    = pick_thr;
                region_next = {16'd0, 1'b0, 3'd0, 1'b0, coarse_delay(picked[19:16]),
                               coarse_delay(picked[15:12])};
                request     = 1'b1;
                request_op  = OP_ERR_ALIGN;
            end

            T_FINE: begin
                if (!finished) begin
                    if (!side) begin
                        if (clean)
                            region_next[11:6] = target_now;
                        if (clean && target_now != 6'd0 && steps != 3'd4) begin
                            target_next        = target_now - 6'd1;
                            region_next[15:13] = steps + 3'd1;
                        end else begin
                            target_next        = coarse_delay(picked[15:12]);
                            region_next[16]    = 1'b1;
                            region_next[15:13] = '0;
                        end
                        request    = 1'b1;
                        request_op = OP_ERR_ALIGN;
                    end else begin
                        if (clean)
                            region_next[5:0] = target_now;
                        if (clean && target_now != 6'd63 && steps != 3'd4) begin
                            target_next        = target_now + 6'd1;
                            region_next[15:13] = steps + 3'd1;
                            request            = 1'b1;
                            request_op         = OP_ERR_ALIGN;
                        end else begin
                            region_next[12] = 1'b1;
                        end
                    end
                end
            end

            // centre the delay, then search the edges again from the kept thresholds
            T_FINE_CENTRE: begin
                target_next   = 6'(({1'b0, fine_low} + {1'b0, fine_high}) >> 1);
                request       = 1'b1;
                request_op    = OP_ERR_ALIGN;
                request_words = edge_words;
            end

            // ----------------------------------------------------------
            T_ALIGN_MARK: begin
                request       = 1'b1;
                request_op    = OP_MARKER;
                request_words = '0;
            end

            T_ALIGN_CHECK: lane_fails = !flag_q;

            T_ALIGN_ARM: begin
                request       = 1'b1;
                request_op    = OP_ARM;
                request_words = '0;
            end

            T_MEASURE: begin
                request       = 1'b1;
                request_op    = OP_ERR_SYNC;
                request_words = edge_words;
            end

            default: ;
        endcase

        // one mover a slicer serves every step
        if (move_on)
            for (int s = 0; s < 4; s++)
                thr_next[7*s +: 7] = moved(move_from[7*s +: 7], move_by[7*s +: 7], move_up[s]);

        head_next[REGION +: 33] = region_next;
        visit_finished = region_next[12];
    end

    // ------------------------------------------------------------------
    // sequence of steps
    logic             last_lane, start_held, idle_turn;

    assign last_lane  = lane == 4'(LANES - 1);
    assign visit_done = visit && last_lane;

    // While no step runs, the ring turns until the selected lane's record is at its
    // head, and a start waits until lane 0's is.
    assign idle_turn = step == T_IDLE && !abort && lane != ((start || start_held) ? 4'd0 : read_lane);

    // The results of the lane at the head in the next cycle are registered, so that a
    // visit starts from flops. A result that arrives is seen one cycle later.
    logic [3:0] lane_after;

    assign lane_after = (visit || idle_turn) ? lane + 4'd1 : lane;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            waiting_q  <= 1'b0;
            decision_q <= '0;
            flag_q     <= 1'b0;
        end else begin
            waiting_q  <= issued[lane_after] != lane_ack[lane_after];
            decision_q <= lane_decision[4*lane_after +: 4];
            flag_q     <= lane_flag[lane_after];
        end
    end

    // Starting thresholds of a candidate, from the record at the head in the next
    // cycle: its density distances from the zero-trim codes, or in the final search
    // the centred thresholds of the chosen code. They are stale for one cycle after
    // the step or the candidate changes, and a visit waits for them.
    logic [RECORD-1:0] record_after;
    logic [23:0]       chosen_after;
    logic [27:0]       base_after;

    always_comb begin
        record_after = (visit || idle_turn) ? ring[1] : ring[0];
        chosen_after = top_at(record_after[TOPS +: 72], candidate);
        for (int s = 0; s < 4; s++)
            base_after[7*s +: 7] = final_search
                ? record_after[PICK_THR + 7*s +: 7]
                : moved(record_after[ZERO + 7*s +: 7],
                        {1'b0, s % 2 == 0 ? chosen_after[11:6] : chosen_after[5:0]}, s % 2 == 0);
    end

    always_ff @(posedge clk) begin
        base_q      <= base_after;
        trial_bit   <= 7'd1 << sar;
        next_bit    <= (sar == 3'd0) ? 7'd0 : 7'd1 << (sar - 3'd1);
        above_trial <= ~((7'd2 << sar) - 7'd1);
        edge_up     <= step == T_EDGE_UP;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            base_fresh <= 1'b0;
        else
            base_fresh <= step != T_IDLE && !visit_done && !abort;
    end


    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= T_IDLE;
            lane         <= '0;
            sar          <= '0;
            code_index   <= '0;
            point        <= '0;
            sweep_down   <= 1'b0;
            candidate    <= '0;
            final_search <= 1'b0;
            fine_sweeps  <= '0;
            all_finished <= 1'b1;
            flush_timer  <= '0;
            done         <= 1'b0;
            fail         <= '0;
            fail_mask    <= '0;
            tx_sel       <= TX_MIDDLE;
            arm_done     <= 1'b0;
            resent       <= 1'b0;
            wait_timer   <= '0;
            start_held   <= 1'b0;
            zero_known   <= 1'b0;
            height_known <= 1'b0;
        end else begin
            done <= 1'b0;

            if (visit || idle_turn)
                lane <= lane + 4'd1;

            if (visit) begin
                if (lane_fails)
                    fail_mask[lane] <= 1'b1;
                if (step == T_FINE && !visit_finished)
                    all_finished <= 1'b0;
            end

            // A start that comes while the ring turns on is kept for its end
            if (start && step != T_IDLE)
                start_held <= 1'b1;

            // An aborted sequence turns the ring on to lane 0 before it stops.
            if (abort) begin
                if (lane == 4'd0 && !visit)
                    step <= T_IDLE;
                else
                    step <= T_UNWIND;
                tx_sel     <= TX_MIDDLE;
                start_held <= 1'b0;
            end else if (step == T_IDLE) begin
                start_held <= (start || start_held) && lane != 4'd0;
                if ((start || start_held) && lane == 4'd0) begin
                    fail      <= '0;
                    fail_mask <= '0;
                    sar       <= 3'd6;
                    case (phase)
                        PH_ZERO: begin
                            tx_sel   <= TX_MIDDLE;
                            arm_done <= 1'b0;
                            step     <= T_ZERO_INIT;
                        end
                        PH_COARSE: begin
                            tx_sel     <= TX_PRBS;
                            code_index <= '0;
                            point      <= '0;
                            sweep_down <= 1'b0;
                            step       <= T_COARSE_INIT;
                        end
                        PH_EDGE: begin
                            candidate    <= '0;
                            final_search <= 1'b0;
                            step         <= T_EDGE_INIT;
                        end
                        PH_FINE: begin
                            fine_sweeps  <= '0;
                            all_finished <= 1'b1;
                            step         <= T_FINE_INIT;
                        end
                        PH_ALIGN: begin
                            tx_sel   <= TX_FRAME;
                            arm_done <= 1'b0;
                            resent   <= 1'b0;
                            step     <= T_ALIGN_MARK;
                        end
                        default: step <= T_MEASURE;
                    endcase
                end
            end else if (step == T_ALIGN_FLUSH) begin
                // let the last frame markers drain before the lanes are armed
                flush_timer <= flush_timer - 6'd1;
                if (flush_timer == 6'd1)
                    step <= T_ALIGN_ARM;
            end else if (step == T_ALIGN_WAIT) begin
                // Done once every lane has started its words on the marker. A lane that
                // missed it is armed again with all the others for one more marker,
                // and a second miss names the lanes that have not started.
                wait_timer <= wait_timer - 7'd1;
                if (lanes_started == '1) begin
                    done <= 1'b1;
                    step <= T_IDLE;
                end else if (wait_timer == 7'd1) begin
                    arm_done <= 1'b0;
                    if (!resent) begin
                        resent <= 1'b1;
                        step   <= T_ALIGN_ARM;
                    end else begin
                        fail      <= FAIL_NO_MARKER;
                        fail_mask <= ~lanes_started;
                        done      <= 1'b1;
                        step      <= T_IDLE;
                    end
                end
            end else if (visit_done) begin
                case (step)
                    T_ZERO_INIT: step <= T_ZERO;
                    T_ZERO: begin
                        sar <= sar - 3'd1;
                        if (sar == 3'd0) begin
                            zero_known <= 1'b1;
                            step       <= T_IDLE;
                            done <= 1'b1;
                            if (fail_mask != '0 || lane_fails)
                                fail <= FAIL_ZERO_END;
                        end
                    end

                    T_COARSE_INIT: begin
                        sar  <= 3'd5;
                        step <= T_DENS;
                    end
                    T_DENS: begin
                        sar <= sar - 3'd1;
                        if (sar == 3'd0)
                            step <= T_POINT;
                    end
                    T_POINT: begin
                        if (point == (sweep_down ? 4'd0 : 4'd15)) begin
                            sar <= 3'd5;
                            if (code_index == 3'd7) begin
                                step <= T_IDLE;
                                done <= 1'b1;
                                if (fail_mask != '0 || lane_fails)
                                    fail <= FAIL_NO_EYE;
                            end else begin
                                code_index <= code_index + 3'd1;
                                sweep_down <= ~sweep_down;
                                step       <= T_DENS;
                            end
                        end else begin
                            point <= sweep_down ? point - 4'd1 : point + 4'd1;
                        end
                    end

                    T_EDGE_INIT, T_FINE_CENTRE: begin
                        height_known <= 1'b1;
                        step         <= T_EDGE_START;
                    end
                    T_EDGE_START: begin
                        sar  <= 3'd6;
                        step <= T_EDGE_UP;
                    end
                    T_EDGE_UP: begin
                        sar <= sar - 3'd1;
                        if (sar == 3'd0) begin
                            sar  <= 3'd6;
                            step <= T_EDGE_DOWN;
                        end
                    end
                    T_EDGE_DOWN: begin
                        sar <= sar - 3'd1;
                        if (sar == 3'd0) begin
                            if (final_search || candidate == 2'd2) begin
                                step <= T_IDLE;
                                done <= 1'b1;
                                if (fail_mask != '0 || lane_fails)
                                    fail <= FAIL_NO_EYE;
                            end else begin
                                candidate <= candidate + 2'd1;
                                step      <= T_EDGE_START;
                            end
                        end
                    end

                    T_FINE_INIT: step <= T_FINE;
                    T_FINE: begin
                        fine_sweeps  <= fine_sweeps + 4'd1;
                        all_finished <= 1'b1;
                        if ((all_finished && visit_finished) || fine_sweeps == 4'd11) begin
                            final_search <= 1'b1;
                            step         <= T_FINE_CENTRE;
                        end
                    end

                    T_ALIGN_MARK: step <= T_ALIGN_CHECK;
                    T_ALIGN_CHECK: begin
                        if (fail_mask != '0 || lane_fails) begin
                            fail   <= FAIL_NO_MARKER;
                            done   <= 1'b1;
                            tx_sel <= TX_MIDDLE;
                            step   <= T_IDLE;
                        end else begin
                            tx_sel      <= TX_MIDDLE;
                            flush_timer <= 6'd32;
                            step        <= T_ALIGN_FLUSH;
                        end
                    end
                    T_ALIGN_ARM: step <= T_ALIGN_SEND;
                    T_ALIGN_SEND: begin
                        tx_sel     <= TX_MARKER;
                        arm_done   <= 1'b1;
                        wait_timer <= 7'd64;
                        step       <= T_ALIGN_WAIT;
                    end

                    T_MEASURE: step <= T_MEASURE_DONE;
                    T_UNWIND:  step <= T_IDLE;
                    default: begin
                        step <= T_IDLE;
                        done <= 1'b1;
                    end
                endcase
            end

            // one marker only
            if (tx_sel == TX_MARKER)
                tx_sel <= TX_MIDDLE;

        end
    end

    // ------------------------------------------------------------------
    // The ring turns once a visit, and while idle until the selected lane's record is
    // at its head. The records have no reset: every field is written in a stage before
    // that stage reads it.
    logic ring_clock;

    clock_gate u_ring_gate (.clk(clk), .enable(visit || idle_turn), .gated(ring_clock));

    assign head = ring[0];

    always_ff @(posedge ring_clock) begin
        for (int l = 0; l < LANES - 1; l++)
            ring[l] <= ring[l + 1];
        ring[LANES - 1] <= head_next;
    end

    // ------------------------------------------------------------------
    // Codes turn with the records. A window write lands in the head record, which is
    // the selected lane's while no step runs and the ring has turned to it, and goes to
    // the lane; a write before the ring has arrived is ignored.
    logic        applying, codes_turn, codes_clock;
    logic [36:0] codes_applied;

    assign applying   = step == T_IDLE && !abort && !idle_turn && lane == read_lane
                        && (code_write || thr_write);
    assign codes_turn = visit || idle_turn;
    assign codes_head = codes_first;
    assign codes_next = {thr_next, boost_next, target_next};

    always_comb begin
        codes_applied = codes_head;
        if (code_write)
            codes_applied[8:0] = {write_data[10:8], write_data[5:0]};
        if (thr_write)
            codes_applied[36:9] = {write_data[30:24], write_data[22:16], write_data[14:8], write_data[6:0]};
    end

    // the head has a gate of its own, so the other records need no hold multiplexer
    logic codes_head_clock;

    clock_gate u_codes_gate (.clk(clk), .enable(codes_turn), .gated(codes_clock));
    clock_gate u_codes_head_gate (.clk(clk), .enable(codes_turn || applying), .gated(codes_head_clock));

    // Records behind the head whose codes were never written carry the reset codes
    // into it, so that only the head needs a reset.
    always_ff @(posedge codes_head_clock or negedge rst_n) begin
        if (!rst_n)
            codes_first <= RESET_CODES;
        else if (!codes_turn)
            codes_first <= codes_applied;
        else
            codes_first <= known[0] ? codes_rest[36:0] : RESET_CODES;
    end

    always_ff @(posedge codes_clock or negedge rst_n) begin
        if (!rst_n)
            known <= '0;
        else
            known <= {1'b1, known[LANES-2:1]};
    end

    always_ff @(posedge codes_clock)
        codes_rest <= {codes_next, codes_rest[37*(LANES-1)-1:37]};

    // ------------------------------------------------------------------
    // command and code buses, one lane a cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmd_valid  <= 1'b0;
            code_valid <= 1'b0;
            cmd_lane   <= '0;
            issued     <= '0;
        end else begin
            cmd_valid  <= visit && request;
            code_valid <= visit || applying;
            cmd_lane   <= lane;
            if (visit && request)
                issued[lane] <= ~issued[lane];
        end
    end

    // bus data has no reset: a lane reads it only with its valid
    always_ff @(posedge clk) begin
        cmd_op     <= request_op;
        cmd_words  <= request_words;
        {code_thr, code_boost, code_target} <= applying ? codes_applied : codes_next;
    end

endmodule
