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

    output logic                lane_req,
    output logic [2:0]          lane_op,
    output logic [7:0]          lane_words,
    input  logic [LANES-1:0]    lane_ack,
    input  logic [48*LANES-1:0] lane_counts,
    input  logic [LANES-1:0]    lane_flag,

    output logic [6*LANES-1:0]  delay,
    output logic [3*LANES-1:0]  boost,
    output logic [28*LANES-1:0] thr,
    output logic [28*LANES-1:0] zero_code,
    output logic [8*LANES-1:0]  eye_height,
    output logic [1:0]          tx_sel,
    output logic                rx_lock
);

    localparam logic [2:0] PH_ZERO    = 3'd2;
    localparam logic [2:0] PH_COARSE  = 3'd3;
    localparam logic [2:0] PH_EDGE    = 3'd4;
    localparam logic [2:0] PH_FINE    = 3'd5;
    localparam logic [2:0] PH_ALIGN   = 3'd6;
    localparam logic [2:0] PH_MEASURE = 3'd7;

    localparam logic [2:0] OP_ONES      = 3'd0;
    localparam logic [2:0] OP_ERR_ALIGN = 3'd1;
    localparam logic [2:0] OP_ERR_SYNC  = 3'd2;
    localparam logic [2:0] OP_ERR_KEEP  = 3'd3;
    localparam logic [2:0] OP_MARKER    = 3'd4;
    localparam logic [2:0] OP_ARM       = 3'd5;

    localparam logic [1:0] TX_MIDDLE = 2'd0;
    localparam logic [1:0] TX_PRBS   = 2'd1;
    localparam logic [1:0] TX_FRAME  = 2'd2;
    localparam logic [1:0] TX_MARKER = 2'd3;

    localparam logic [2:0] FAIL_ZERO_END  = 3'd4;
    localparam logic [2:0] FAIL_NO_EYE    = 3'd5;
    localparam logic [2:0] FAIL_NO_MARKER = 3'd6;

    typedef enum logic [4:0] {
        R_IDLE, R_MOVE, R_MEAS_ISSUE, R_MEAS_WAIT,
        R_ZERO_STEP,
        R_COARSE_CODE, R_COARSE_POINT, R_COARSE_EVAL, R_COARSE_RANK,
        R_EDGE_CAND, R_EDGE_NEXT,
        R_FINE_TO_LOW, R_FINE_LOW, R_FINE_LOW_EVAL, R_FINE_TO_HIGH, R_FINE_HIGH,
        R_FINE_HIGH_EVAL, R_FINE_CENTRE, R_FINE_END,
        R_DENS_STEP, R_EDGE_START, R_EDGE_GOOD, R_EDGE_UP, R_EDGE_TURN, R_EDGE_DOWN,
        R_ALIGN_CHECK, R_ALIGN_FLUSH, R_ALIGN_SEND, R_DONE
    } rt_state_t;

    rt_state_t state, ret, sub_ret;

    // per-lane and per-slicer state, slicer s = 0 ue, 1 le, 2 uo, 3 lo
    logic [5:0] delay_r   [LANES];
    logic [5:0] target    [LANES];
    logic [2:0] boost_r   [LANES];
    logic [6:0] thr_r     [LANES][4];
    logic [6:0] zero_r    [LANES][4];
    logic [6:0] start_thr [LANES][4];
    logic [6:0] span      [LANES][4];
    logic [6:0] span_up   [LANES][4];
    logic       clamped   [LANES][4];
    logic [7:0] height_r  [LANES];

    // coarse sweep: error-free area and longest error-free run of the current code
    logic [4:0] area      [LANES];
    logic       run_on    [LANES];
    logic [3:0] run_low   [LANES];
    logic [3:0] run_high  [LANES];
    logic [3:0] best_low  [LANES];
    logic [3:0] best_high [LANES];
    logic       best_any  [LANES];

    // three best codes by area, entry 0 the best
    logic [4:0] top_area  [LANES][3];
    logic [2:0] top_code  [LANES][3];
    logic [3:0] top_low   [LANES][3];
    logic [3:0] top_high  [LANES][3];
    logic [27:0] top_thr  [LANES][3];
    logic [1:0] rank_slot [LANES];

    // chosen code after the edge search
    logic [2:0] pick_code [LANES];
    logic [7:0] pick_h    [LANES];
    logic [4:0] pick_area [LANES];
    logic [6:0] pick_thr  [LANES][4];
    logic       take      [LANES];
    logic [3:0] pick_low  [LANES];
    logic [3:0] pick_high [LANES];

    // fine sweep
    logic [5:0] fine_low  [LANES];
    logic [5:0] fine_high [LANES];
    logic       stopped   [LANES];

    logic [2:0] sar;
    logic [2:0] code_index;
    logic [3:0] point;
    logic [3:0] visited;
    logic       sweep_down;
    logic [1:0] candidate;
    logic [2:0] fine_steps;
    logic [2:0] move_timer;
    logic [5:0] flush_timer;
    logic [7:0] edge_window;
    logic [LANES-1:0] ack_sync;

    sync_bits #(.WIDTH(LANES)) u_ack_sync (.clk(clk), .rst_n(rst_n), .d(lane_ack), .q(ack_sync));

    // Counts and flags come from the lane clocks. They are read only after every
    // acknowledge has crossed, and the lanes hold them until the next request.
    function automatic logic [11:0] count_of(input int l, input int s);
        return lane_counts[48*l + 12*s +: 12];
    endfunction

    function automatic logic lane_clean(input int l);
        return lane_counts[48*l +: 48] == 48'd0;
    endfunction

    function automatic logic [6:0] clamp_add(input logic [6:0] base, input logic [6:0] step);
        logic [7:0] sum;
        sum = base + step;
        return sum[7] ? 7'd127 : sum[6:0];
    endfunction

    function automatic logic [6:0] clamp_sub(input logic [6:0] base, input logic [6:0] step);
        return (step > base) ? 7'd0 : base - step;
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

    function automatic logic [6:0] bit_of(input logic [2:0] position);
        return 7'd1 << position;
    endfunction

    // outputs
    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            delay[6*l +: 6]       = delay_r[l];
            boost[3*l +: 3]       = boost_r[l];
            eye_height[8*l +: 8]  = height_r[l];
            for (int s = 0; s < 4; s++) begin
                thr[28*l + 7*s +: 7]       = thr_r[l][s];
                zero_code[28*l + 7*s +: 7] = zero_r[l][s];
            end
        end
    end

    logic all_acked, all_at_target, all_near_target, all_stopped;

    // slot of the current code among the three best, 3 for none
    always_comb begin
        for (int l = 0; l < LANES; l++)
            if (area[l] > top_area[l][0])
                rank_slot[l] = 2'd0;
            else if (area[l] > top_area[l][1])
                rank_slot[l] = 2'd1;
            else if (area[l] > top_area[l][2])
                rank_slot[l] = 2'd2;
            else
                rank_slot[l] = 2'd3;
    end

    // rank by the smaller eye height, then by coarse area
    always_comb begin
        for (int l = 0; l < LANES; l++)
            take[l] = state == R_EDGE_NEXT && top_area[l][candidate] != 5'd0 && height_r[l] != 8'd0
                      && (height_r[l] > pick_h[l]
                          || (height_r[l] == pick_h[l] && top_area[l][candidate] > pick_area[l]));
    end

    always_comb begin
        all_acked     = 1'b1;
        all_at_target   = 1'b1;
        all_near_target = 1'b1;
        all_stopped     = 1'b1;
        for (int l = 0; l < LANES; l++) begin
            if (ack_sync[l] != lane_req)
                all_acked = 1'b0;
            if (delay_r[l] != target[l])
                all_at_target = 1'b0;
            if (delay_r[l] != target[l] && delay_r[l] + 6'd1 != target[l]
                && delay_r[l] != target[l] + 6'd1)
                all_near_target = 1'b0;
            if (!stopped[l])
                all_stopped = 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Slicer datapath. Every search is a bisection of a distance (span) from a
    // base code, so all 64 slicers share one step rule and one adder each.
    localparam logic [2:0] SL_NONE   = 3'd0;
    localparam logic [2:0] SL_ZERO   = 3'd1;
    localparam logic [2:0] SL_DENS   = 3'd2;
    localparam logic [2:0] SL_UP     = 3'd3;
    localparam logic [2:0] SL_DOWN   = 3'd4;
    localparam logic [2:0] SL_CENTRE = 3'd5;

    logic [2:0]  sl_mode;
    logic        sl_init, sl_capture, sl_final;
    logic [6:0]  sl_init_span;
    logic [11:0] goal_half, goal_upper, goal_lower;
    logic [LANES-1:0] zero_end;

    always_comb begin
        sl_mode      = SL_NONE;
        sl_init      = 1'b0;
        sl_init_span = 7'd64;
        sl_capture   = (state == R_EDGE_START);
        case (state)
            R_IDLE: begin
                if (start && phase == PH_ZERO) begin
                    sl_mode = SL_ZERO;
                    sl_init = 1'b1;
                end
            end
            R_ZERO_STEP: sl_mode = SL_ZERO;
            R_DENS_STEP: begin
                sl_mode      = SL_DENS;
                sl_init      = (sar == 3'd6);
                sl_init_span = 7'd32;
            end
            R_EDGE_GOOD: begin
                sl_mode = SL_UP;
                sl_init = 1'b1;
            end
            R_EDGE_UP:   sl_mode = SL_UP;
            R_EDGE_TURN: begin
                sl_mode = SL_DOWN;
                sl_init = 1'b1;
            end
            R_EDGE_DOWN: sl_mode = SL_DOWN;
            R_FINE_END:  sl_mode = (phase == PH_FINE) ? SL_CENTRE : SL_NONE;
            default: ;
        endcase
        sl_final = !sl_init && sar == 3'd0;
    end

    always_comb begin
        for (int l = 0; l < LANES; l++) begin
            zero_end[l] = 1'b0;
            for (int s = 0; s < 4; s++)
                if (zero_r[l][s] == 7'd0 || zero_r[l][s] == 7'd127)
                    zero_end[l] = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        logic [11:0] count, goal;
        logic        upper, keep, subtract, clamped_now;
        logic [6:0]  span_dec, span_next, base, result;
        logic [7:0]  sum, height, lane_min;

        if (!rst_n) begin
            count = '0;
            goal = '0;
            upper = 1'b0;
            keep = 1'b0;
            subtract = 1'b0;
            clamped_now = 1'b0;
            span_dec = '0;
            span_next = '0;
            base = '0;
            result = '0;
            sum = '0;
            height = '0;
            lane_min = '0;
            goal_half  <= '0;
            goal_upper <= '0;
            goal_lower <= '0;
            for (int l = 0; l < LANES; l++) begin
                height_r[l] <= '0;
                for (int k = 0; k < 3; k++)
                    top_thr[l][k] <= {4{7'd64}};
                for (int s = 0; s < 4; s++) begin
                    thr_r[l][s]     <= 7'd64;
                    zero_r[l][s]    <= 7'd64;
                    start_thr[l][s] <= 7'd64;
                    span[l][s]      <= '0;
                    span_up[l][s]   <= '0;
                    pick_thr[l][s]  <= 7'd64;
                    clamped[l][s]   <= 1'b0;
                end
            end
        end else begin
            // half, 6/16 and 10/16 of the decisions in a coarse window
            goal_half  <= {1'b0, coarse_words, 3'b000};
            goal_upper <= {2'b00, coarse_words, 2'b00} + {3'b000, coarse_words, 1'b0};
            goal_lower <= {1'b0, coarse_words, 3'b000} + {3'b000, coarse_words, 1'b0} - 12'd1;

            for (int l = 0; l < LANES; l++) begin
                // Keep the thresholds of each of the three best codes. The error-free run
                // of the code was counted with them, so the edge search starts in the eye.
                if (state == R_COARSE_RANK) begin
                    case (rank_slot[l])
                        2'd0: begin
                            top_thr[l][0] <= {thr_r[l][3], thr_r[l][2], thr_r[l][1], thr_r[l][0]};
                            top_thr[l][1] <= top_thr[l][0];
                            top_thr[l][2] <= top_thr[l][1];
                        end
                        2'd1: begin
                            top_thr[l][1] <= {thr_r[l][3], thr_r[l][2], thr_r[l][1], thr_r[l][0]};
                            top_thr[l][2] <= top_thr[l][1];
                        end
                        2'd2: top_thr[l][2] <= {thr_r[l][3], thr_r[l][2], thr_r[l][1], thr_r[l][0]};
                        default: ;
                    endcase
                end

                lane_min = 8'hFF;
                for (int s = 0; s < 4; s++) begin
                    upper = (s == 0 || s == 2);
                    count = count_of(l, s);

                    // keep the trial bit or drop it
                    goal = (sl_mode == SL_ZERO) ? goal_half : (upper ? goal_upper : goal_lower);
                    case (sl_mode)
                        SL_ZERO: keep = count > goal;
                        SL_DENS: keep = upper ? count > goal : !(count > goal);
                        default: keep = count == 12'd0 && !clamped[l][s];
                    endcase
                    span_dec = keep ? span[l][s] : span[l][s] & ~bit_of(sar);
                    if (sl_init)
                        span_next = sl_init_span;
                    else if (sl_mode == SL_CENTRE || sar == 3'd0)
                        span_next = (sl_mode == SL_CENTRE) ? span[l][s] : span_dec;
                    else
                        span_next = span_dec | bit_of(sar - 3'd1);

                    // base plus or minus the span, clamped to the DAC
                    base = (sl_mode == SL_ZERO) ? 7'd0 :
                           (sl_mode == SL_DENS) ? zero_r[l][s] : start_thr[l][s];
                    subtract = (sl_mode == SL_DOWN) || (sl_mode == SL_DENS && !upper);
                    sum = subtract ? {1'b0, base} - {1'b0, span_next}
                                   : {1'b0, base} + {1'b0, span_next};
                    clamped_now = sum[7];
                    result = !sum[7] ? sum[6:0] : (subtract ? 7'd0 : 7'd127);

                    height = {1'b0, span_up[l][s]} + {1'b0, span_dec};
                    if (height < lane_min)
                        lane_min = height;

                    if (sl_capture)
                        start_thr[l][s] <= thr_r[l][s];

                    if (sl_mode != SL_NONE) begin
                        thr_r[l][s]   <= result;
                        clamped[l][s] <= clamped_now;
                        span[l][s]    <= span_next;
                    end

                    // Keep the centre of the chosen code, where fine centring starts.
                    if (take[l])
                        pick_thr[l][s] <= start_thr[l][s] + span[l][s];
                    if (state == R_IDLE && start && phase == PH_FINE)
                        thr_r[l][s] <= pick_thr[l][s];
                    if (state == R_EDGE_CAND)
                        thr_r[l][s] <= top_thr[l][candidate][7*s +: 7];
                    if (sl_mode == SL_ZERO && sl_final)
                        zero_r[l][s] <= result;
                    if (sl_mode == SL_UP && sl_final)
                        span_up[l][s] <= span_dec;

                    // Keep the lower edge as the base and half the height as the span,
                    // so that the centring step adds them.
                    if (sl_mode == SL_DOWN && sl_final) begin
                        start_thr[l][s] <= result;
                        span[l][s]      <= height[7:1];
                    end
                end
                if (sl_mode == SL_DOWN && sl_final)
                    height_r[l] <= lane_min;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        logic [3:0] next_point;
        logic [3:0] low, high;

        if (!rst_n) begin
            next_point = '0;
            low = '0;
            high = '0;
            state       <= R_IDLE;
            ret         <= R_IDLE;
            sub_ret     <= R_IDLE;
            done        <= 1'b0;
            fail        <= '0;
            fail_mask   <= '0;
            lane_req    <= 1'b0;
            lane_op     <= OP_ONES;
            lane_words  <= '0;
            tx_sel      <= TX_MIDDLE;
            rx_lock     <= 1'b0;
            sar         <= '0;
            code_index  <= '0;
            point       <= '0;
            visited     <= '0;
            sweep_down  <= 1'b0;
            candidate   <= '0;
            fine_steps  <= '0;
            move_timer  <= '0;
            flush_timer <= '0;
            edge_window <= '0;
            for (int l = 0; l < LANES; l++) begin
                delay_r[l]   <= 6'd32;
                target[l]    <= 6'd32;
                boost_r[l]   <= '0;
                area[l]      <= '0;
                run_on[l]    <= 1'b0;
                run_low[l]   <= '0;
                run_high[l]  <= '0;
                best_low[l]  <= '0;
                best_high[l] <= '0;
                best_any[l]  <= 1'b0;
                pick_code[l] <= '0;
                pick_h[l]    <= '0;
                pick_area[l] <= '0;
                pick_low[l]  <= '0;
                pick_high[l] <= '0;
                fine_low[l]  <= '0;
                fine_high[l] <= '0;
                stopped[l]   <= 1'b0;
                for (int k = 0; k < 3; k++) begin
                    top_area[l][k] <= '0;
                    top_code[l][k] <= '0;
                    top_low[l][k]  <= '0;
                    top_high[l][k] <= '0;
                end
            end
        end else begin
            done <= 1'b0;

            if (abort) begin
                state  <= R_IDLE;
                tx_sel <= TX_MIDDLE;
            end else begin
                case (state)
                    R_IDLE: begin
                        if (start) begin
                            fail      <= '0;
                            fail_mask <= '0;
                            case (phase)
                                // zero trim: bisect every threshold to half ones
                                PH_ZERO: begin
                                    rx_lock <= 1'b0;
                                    tx_sel  <= TX_MIDDLE;
                                    sar     <= 3'd6;
                                    lane_op    <= OP_ONES;
                                    lane_words <= coarse_words;
                                    ret        <= R_ZERO_STEP;
                                    state      <= R_MEAS_ISSUE;
                                end

                                PH_COARSE: begin
                                    rx_lock    <= 1'b0;
                                    tx_sel     <= TX_PRBS;
                                    code_index <= '0;
                                    point      <= '0;
                                    sweep_down <= 1'b0;
                                    for (int l = 0; l < LANES; l++) begin
                                        target[l] <= coarse_delay(4'd0);
                                        for (int k = 0; k < 3; k++) begin
                                            top_area[l][k] <= '0;
                                            top_code[l][k] <= '0;
                                            top_low[l][k]  <= '0;
                                            top_high[l][k] <= '0;
                                        end
                                    end
                                    move_timer <= 3'd1;
                                    ret        <= R_COARSE_CODE;
                                    state      <= R_MOVE;
                                end

                                PH_EDGE: begin
                                    rx_lock   <= 1'b0;
                                    tx_sel    <= TX_PRBS;
                                    candidate <= '0;
                                    for (int l = 0; l < LANES; l++) begin
                                        pick_h[l]    <= '0;
                                        pick_area[l] <= '0;
                                    end
                                    state <= R_EDGE_CAND;
                                end

                                // Start from the centre that the edge search found for the
                                // chosen code. A density start can land on an eye edge.
                                PH_FINE: begin
                                    rx_lock <= 1'b0;
                                    tx_sel  <= TX_PRBS;
                                    for (int l = 0; l < LANES; l++)
                                        boost_r[l] <= pick_code[l];
                                    state <= R_FINE_TO_LOW;
                                end

                                // marker frame, slip every lane onto it
                                PH_ALIGN: begin
                                    rx_lock    <= 1'b0;
                                    tx_sel     <= TX_FRAME;
                                    lane_op    <= OP_MARKER;
                                    lane_words <= '0;
                                    ret        <= R_ALIGN_CHECK;
                                    state      <= R_MEAS_ISSUE;
                                end

                                PH_MEASURE: begin
                                    lane_op    <= OP_ERR_SYNC;
                                    lane_words <= edge_words;
                                    ret        <= R_DONE;
                                    state      <= R_MEAS_ISSUE;
                                end

                                default: state <= R_DONE;
                            endcase
                        end
                    end

                    // Move one delay code per update with four words between updates.
                    // The lanes discard 4 words after the request that follows the
                    // last update, so the move returns as soon as it is issued.
                    R_MOVE: begin
                        move_timer <= move_timer - 3'd1;
                        if (move_timer == 3'd1) begin
                            if (all_at_target) begin
                                state <= ret;
                            end else begin
                                for (int l = 0; l < LANES; l++) begin
                                    if (delay_r[l] < target[l])
                                        delay_r[l] <= delay_r[l] + 6'd1;
                                    else if (delay_r[l] > target[l])
                                        delay_r[l] <= delay_r[l] - 6'd1;
                                end
                                move_timer <= 3'd4;
                                if (all_near_target)
                                    state <= ret;
                            end
                        end
                    end

                    R_MEAS_ISSUE: begin
                        lane_req <= ~lane_req;
                        state    <= R_MEAS_WAIT;
                    end

                    R_MEAS_WAIT: begin
                        if (all_acked)
                            state <= ret;
                    end

                    // ------------------------------------------------------------
                    // zero trim
                    R_ZERO_STEP: begin
                        if (sar == 3'd0) begin
                            state <= R_DONE;
                        end else begin
                            sar   <= sar - 3'd1;
                            state <= R_MEAS_ISSUE;
                        end
                    end

                    // ------------------------------------------------------------
                    // coarse sweep of one boost code
                    R_COARSE_CODE: begin
                        for (int l = 0; l < LANES; l++) begin
                            boost_r[l]  <= code_index;
                            area[l]     <= '0;
                            run_on[l]   <= 1'b0;
                            best_any[l] <= 1'b0;
                        end
                        visited <= '0;
                        sar     <= 3'd6;
                        sub_ret <= R_COARSE_POINT;
                        state   <= R_DENS_STEP;
                    end

                    R_COARSE_POINT: begin
                        lane_op    <= OP_ERR_ALIGN;
                        lane_words <= coarse_words;
                        ret        <= R_COARSE_EVAL;
                        state      <= R_MEAS_ISSUE;
                    end

                    R_COARSE_EVAL: begin
                        for (int l = 0; l < LANES; l++) begin
                            if (lane_clean(l)) begin
                                low  = run_on[l] && run_low[l] < point ? run_low[l] : point;
                                high = run_on[l] && run_high[l] > point ? run_high[l] : point;
                                area[l]     <= area[l] + 5'd1;
                                run_on[l]   <= 1'b1;
                                run_low[l]  <= low;
                                run_high[l] <= high;
                                if (!best_any[l] || high - low > best_high[l] - best_low[l]) begin
                                    best_any[l]  <= 1'b1;
                                    best_low[l]  <= low;
                                    best_high[l] <= high;
                                end
                            end else begin
                                run_on[l] <= 1'b0;
                            end
                        end

                        visited <= visited + 4'd1;
                        if (visited == 4'd15) begin
                            state <= R_COARSE_RANK;
                        end else begin
                            next_point = sweep_down ? point - 4'd1 : point + 4'd1;
                            point <= next_point;
                            for (int l = 0; l < LANES; l++)
                                target[l] <= coarse_delay(next_point);
                            move_timer <= 3'd1;
                            ret        <= R_COARSE_POINT;
                            state      <= R_MOVE;
                        end
                    end

                    // keep the three codes with the largest area, earlier codes first on ties
                    R_COARSE_RANK: begin
                        for (int l = 0; l < LANES; l++) begin
                            if (area[l] > top_area[l][0]) begin
                                top_area[l][0] <= area[l];
                                top_code[l][0] <= code_index;
                                top_low[l][0]  <= best_low[l];
                                top_high[l][0] <= best_high[l];
                                for (int k = 1; k < 3; k++) begin
                                    top_area[l][k] <= top_area[l][k-1];
                                    top_code[l][k] <= top_code[l][k-1];
                                    top_low[l][k]  <= top_low[l][k-1];
                                    top_high[l][k] <= top_high[l][k-1];
                                end
                            end else if (area[l] > top_area[l][1]) begin
                                top_area[l][1] <= area[l];
                                top_code[l][1] <= code_index;
                                top_low[l][1]  <= best_low[l];
                                top_high[l][1] <= best_high[l];
                                top_area[l][2] <= top_area[l][1];
                                top_code[l][2] <= top_code[l][1];
                                top_low[l][2]  <= top_low[l][1];
                                top_high[l][2] <= top_high[l][1];
                            end else if (area[l] > top_area[l][2]) begin
                                top_area[l][2] <= area[l];
                                top_code[l][2] <= code_index;
                                top_low[l][2]  <= best_low[l];
                                top_high[l][2] <= best_high[l];
                            end
                        end

                        if (code_index == 3'd7) begin
                            for (int l = 0; l < LANES; l++)
                                if (top_area[l][0] == 5'd0 && area[l] == 5'd0)
                                    fail_mask[l] <= 1'b1;
                            state <= R_DONE;
                        end else begin
                            // serpentine: the next code sweeps back from here
                            code_index <= code_index + 3'd1;
                            sweep_down <= ~sweep_down;
                            state      <= R_COARSE_CODE;
                        end
                    end

                    // ------------------------------------------------------------
                    // edge search of the three best codes
                    R_EDGE_CAND: begin
                        for (int l = 0; l < LANES; l++) begin
                            boost_r[l] <= top_code[l][candidate];
                            target[l]  <= run_centre(top_low[l][candidate], top_high[l][candidate]);
                        end
                        move_timer <= 3'd1;
                        ret        <= R_EDGE_START;
                        state      <= R_MOVE;
                    end

                    R_EDGE_NEXT: begin
                        for (int l = 0; l < LANES; l++) begin
                            if (take[l]) begin
                                pick_code[l] <= top_code[l][candidate];
                                pick_h[l]    <= height_r[l];
                                pick_area[l] <= top_area[l][candidate];
                                pick_low[l]  <= top_low[l][candidate];
                                pick_high[l] <= top_high[l][candidate];
                            end
                        end
                        if (candidate == 2'd2) begin
                            state <= R_FINE_END;
                        end else begin
                            candidate <= candidate + 2'd1;
                            state     <= R_EDGE_CAND;
                        end
                    end

                    // ------------------------------------------------------------
                    // fine sweep: step outward from both ends of the run
                    R_FINE_TO_LOW: begin
                        for (int l = 0; l < LANES; l++) begin
                            target[l]   <= coarse_delay(pick_low[l]);
                            fine_low[l] <= coarse_delay(pick_low[l]);
                            stopped[l]  <= 1'b0;
                        end
                        fine_steps <= '0;
                        move_timer <= 3'd1;
                        ret        <= R_FINE_LOW;
                        state      <= R_MOVE;
                    end

                    R_FINE_LOW: begin
                        lane_op    <= OP_ERR_ALIGN;
                        lane_words <= coarse_words;
                        ret        <= R_FINE_LOW_EVAL;
                        state      <= R_MEAS_ISSUE;
                    end

                    R_FINE_LOW_EVAL: begin
                        for (int l = 0; l < LANES; l++) begin
                            if (!stopped[l]) begin
                                if (lane_clean(l)) begin
                                    fine_low[l] <= delay_r[l];
                                    if (delay_r[l] == 6'd0)
                                        stopped[l] <= 1'b1;
                                    else
                                        target[l] <= delay_r[l] - 6'd1;
                                end else begin
                                    stopped[l] <= 1'b1;
                                end
                            end
                        end
                        fine_steps <= fine_steps + 3'd1;
                        if (fine_steps == 3'd4 || all_stopped) begin
                            state <= R_FINE_TO_HIGH;
                        end else begin
                            move_timer <= 3'd1;
                            ret        <= R_FINE_LOW;
                            state      <= R_MOVE;
                        end
                    end

                    R_FINE_TO_HIGH: begin
                        for (int l = 0; l < LANES; l++) begin
                            target[l]    <= coarse_delay(pick_high[l]);
                            fine_high[l] <= coarse_delay(pick_high[l]);
                            stopped[l]   <= 1'b0;
                        end
                        fine_steps <= '0;
                        move_timer <= 3'd1;
                        ret        <= R_FINE_HIGH;
                        state      <= R_MOVE;
                    end

                    R_FINE_HIGH: begin
                        lane_op    <= OP_ERR_ALIGN;
                        lane_words <= coarse_words;
                        ret        <= R_FINE_HIGH_EVAL;
                        state      <= R_MEAS_ISSUE;
                    end

                    R_FINE_HIGH_EVAL: begin
                        for (int l = 0; l < LANES; l++) begin
                            if (!stopped[l]) begin
                                if (lane_clean(l)) begin
                                    fine_high[l] <= delay_r[l];
                                    if (delay_r[l] == 6'd63)
                                        stopped[l] <= 1'b1;
                                    else
                                        target[l] <= delay_r[l] + 6'd1;
                                end else begin
                                    stopped[l] <= 1'b1;
                                end
                            end
                        end
                        fine_steps <= fine_steps + 3'd1;
                        if (fine_steps == 3'd4 || all_stopped) begin
                            state <= R_FINE_CENTRE;
                        end else begin
                            move_timer <= 3'd1;
                            ret        <= R_FINE_HIGH;
                            state      <= R_MOVE;
                        end
                    end

                    // centre the delay, then the thresholds between their edges
                    R_FINE_CENTRE: begin
                        for (int l = 0; l < LANES; l++)
                            target[l] <= 6'(({1'b0, fine_low[l]} + {1'b0, fine_high[l]}) >> 1);
                        move_timer <= 3'd1;
                        ret        <= R_EDGE_START;
                        state      <= R_MOVE;
                    end

                    // the slicer datapath centres the thresholds in this state
                    R_FINE_END: begin
                        for (int l = 0; l < LANES; l++) begin
                            if (phase == PH_FINE && height_r[l] == 8'd0)
                                fail_mask[l] <= 1'b1;
                            if (phase != PH_FINE && pick_h[l] == 8'd0)
                                fail_mask[l] <= 1'b1;
                        end
                        state <= R_DONE;
                    end

                    // ------------------------------------------------------------
                    // Density search, entered with sar = 6 to set up the first point.
                    // Upper thresholds sit a distance above their zero-trim code and
                    // lower ones below it; each distance is bisected so that 6/16 of
                    // the decisions are ones on an upper slicer and 10/16 on a lower one.
                    R_DENS_STEP: begin
                        if (sar == 3'd0) begin
                            state <= sub_ret;
                        end else begin
                            sar        <= sar - 3'd1;
                            lane_op    <= OP_ONES;
                            lane_words <= coarse_words;
                            ret        <= R_DENS_STEP;
                            state      <= R_MEAS_ISSUE;
                        end
                    end

                    // ------------------------------------------------------------
                    // Edge search: check the start point and resynchronise the
                    // checker there, then bisect the distance to the upper and to the
                    // lower error edge of every threshold.
                    R_EDGE_START: begin
                        edge_window <= edge_words;
                        lane_op     <= OP_ERR_ALIGN;
                        lane_words  <= edge_words;
                        ret         <= R_EDGE_GOOD;
                        state       <= R_MEAS_ISSUE;
                    end

                    R_EDGE_GOOD: begin
                        sar        <= 3'd6;
                        lane_op    <= OP_ERR_KEEP;
                        lane_words <= edge_window;
                        ret        <= R_EDGE_UP;
                        state      <= R_MEAS_ISSUE;
                    end

                    R_EDGE_UP: begin
                        if (sar == 3'd0) begin
                            state <= R_EDGE_TURN;
                        end else begin
                            sar   <= sar - 3'd1;
                            state <= R_MEAS_ISSUE;
                        end
                    end

                    R_EDGE_TURN: begin
                        sar   <= 3'd6;
                        ret   <= R_EDGE_DOWN;
                        state <= R_MEAS_ISSUE;
                    end

                    R_EDGE_DOWN: begin
                        if (sar == 3'd0) begin
                            if (phase == PH_FINE)
                                state <= R_FINE_END;
                            else
                                state <= R_EDGE_NEXT;
                        end else begin
                            sar   <= sar - 3'd1;
                            state <= R_MEAS_ISSUE;
                        end
                    end

                    // ------------------------------------------------------------
                    // marker alignment
                    R_ALIGN_CHECK: begin
                        if (lane_flag != {LANES{1'b1}}) begin
                            fail_mask <= ~lane_flag;
                            fail      <= FAIL_NO_MARKER;
                            done      <= 1'b1;
                            tx_sel    <= TX_MIDDLE;
                            state     <= R_IDLE;
                        end else begin
                            tx_sel      <= TX_MIDDLE;
                            flush_timer <= 6'd32;
                            state       <= R_ALIGN_FLUSH;
                        end
                    end

                    // let the last frame markers drain before the lanes are armed
                    R_ALIGN_FLUSH: begin
                        flush_timer <= flush_timer - 6'd1;
                        if (flush_timer == 6'd1) begin
                            lane_op <= OP_ARM;
                            ret     <= R_ALIGN_SEND;
                            state   <= R_MEAS_ISSUE;
                        end
                    end

                    R_ALIGN_SEND: begin
                        rx_lock <= 1'b1;
                        tx_sel  <= TX_MARKER;
                        state   <= R_DONE;
                    end

                    R_DONE: begin
                        if (tx_sel == TX_MARKER)
                            tx_sel <= TX_MIDDLE;
                        if (phase == PH_ZERO) begin
                            fail_mask <= zero_end;
                            if (zero_end != '0)
                                fail <= FAIL_ZERO_END;
                        end else if (fail_mask != '0 && phase != PH_MEASURE && phase != PH_ALIGN) begin
                            fail <= FAIL_NO_EYE;
                        end
                        done  <= 1'b1;
                        state <= R_IDLE;
                    end

                    default: state <= R_IDLE;
                endcase
            end
        end
    end

endmodule
