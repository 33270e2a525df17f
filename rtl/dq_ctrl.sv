// DQ slice controller

module dq_ctrl #(
    parameter int LANES = 16
) (
    input  logic                clk,
    input  logic                rst_n,

    input  logic [7:0]          reg_addr,
    input  logic [31:0]         reg_wdata,
    input  logic                reg_we,
    output logic [31:0]         reg_rdata,

    input  logic [LANES-1:0]    rx_clk2g,
    input  logic [16*LANES-1:0] rx_bits,
    output logic [6*LANES-1:0]  delay_code,
    output logic [3*LANES-1:0]  boost_code,
    output logic [28*LANES-1:0] thr_code,

    input  logic                zq_cmp,
    output logic                zq_clk,
    output logic                zq_null,
    output logic                zq_sel_pu,
    output logic [6:0]          zq_trim,
    output logic [5:0]          zp_code,
    output logic [5:0]          zn_code,

    output logic [64*LANES-1:0] tx_word,
    output logic [64*LANES-1:0] rx_word,
    output logic                rx_valid,
    output logic [7:0]          status
);

    localparam logic [63:0] MIDDLE = {32{2'b01}};
    // +1 in symbols 0 to 14, 0 in symbol 15, -1 in symbols 16 to 31. The single middle
    // symbol makes the marker differ under the other slicer order, whichever symbol it
    // starts on, so the marker search cannot settle on the wrong order.
    localparam logic [63:0] MARKER = {32'h0000_0000, 32'h7FFF_FFFF};

    logic core_rst_n;

    reset_sync u_core_rst (.clk(clk), .rst_n(rst_n), .rst_out_n(core_rst_n));

    // registers
    logic        start, measure, zq_override, rx_override;
    logic [2:0]  tx_mode;
    logic [5:0]  zn_override, zp_override;
    logic [6:0]  trim_override;
    logic [31:0] tx_pattern;
    logic [7:0]  coarse_words, edge_words;
    logic [3:0]  measure_mask;
    logic [19:0] timeout_zq, timeout_zero, timeout_coarse, timeout_edge;
    logic [19:0] timeout_fine, timeout_align, timeout_measure, timeout_train;
    logic [3:0]  lane_select;
    logic        code_write, thr_write;
    logic [19:0]         train_time;
    logic                busy, passed, failed;
    logic [LANES-1:0]    lane_mask;
    logic [5:0]          lane_delay, lane_target;
    logic [7:0]          lane_height;
    logic [27:0]         lane_thr, lane_zero;
    logic [13:0]         lane_count;

    dq_regs #(.LANES(LANES)) u_regs (
        .clk(clk), .rst_n(core_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .start(start), .measure(measure), .zq_override(zq_override), .rx_override(rx_override),
        .tx_mode(tx_mode), .zn_override(zn_override), .zp_override(zp_override),
        .trim_override(trim_override), .tx_pattern(tx_pattern),
        .coarse_words(coarse_words), .edge_words(edge_words), .measure_mask(measure_mask),
        .timeout_zq(timeout_zq), .timeout_zero(timeout_zero), .timeout_coarse(timeout_coarse),
        .timeout_edge(timeout_edge), .timeout_fine(timeout_fine),
        .timeout_align(timeout_align), .timeout_measure(timeout_measure),
        .timeout_train(timeout_train), .lane_select(lane_select),
        .code_write(code_write), .thr_write(thr_write),
        .status(status), .busy(busy), .passed(passed), .failed(failed),
        .lane_mask(lane_mask), .train_time(train_time),
        .zn_code(zn_code), .zp_code(zp_code), .zq_trim(zq_trim),
        .lane_delay(lane_delay), .lane_target(lane_target), .lane_boost(boost_code[3*lane_select +: 3]),
        .lane_height(lane_height), .lane_thr(lane_thr), .lane_zero(lane_zero),
        .lane_count(lane_count)
    );

    // sequencer
    logic             zq_start, zq_done, rt_start, rt_done, abort, training;
    logic [1:0]       zq_fail;
    logic [2:0]       rt_phase, rt_fail;
    logic [LANES-1:0] rt_fail_mask;

    train_seq #(.LANES(LANES)) u_seq (
        .clk(clk), .rst_n(core_rst_n), .start(start), .measure(measure),
        .zq_override(zq_override), .rx_override(rx_override),
        .timeout_zq(timeout_zq), .timeout_zero(timeout_zero), .timeout_coarse(timeout_coarse),
        .timeout_edge(timeout_edge), .timeout_fine(timeout_fine),
        .timeout_align(timeout_align), .timeout_measure(timeout_measure),
        .timeout_train(timeout_train),
        .zq_start(zq_start), .zq_done(zq_done), .zq_fail(zq_fail),
        .rt_start(rt_start), .rt_phase(rt_phase), .rt_done(rt_done), .rt_fail(rt_fail),
        .rt_fail_mask(rt_fail_mask),
        .abort(abort), .training(training), .status(status), .busy(busy), .passed(passed),
        .failed(failed), .lane_mask(lane_mask), .train_time(train_time)
    );

    // ZQ
    logic [6:0] loop_trim;
    logic [5:0] loop_zp, loop_zn;

    zq_loop u_zq (
        .clk(clk), .rst_n(core_rst_n), .start(zq_start), .abort(abort), .zq_cmp(zq_cmp),
        .zq_clk(zq_clk), .zq_null(zq_null), .zq_sel_pu(zq_sel_pu), .zq_trim(loop_trim),
        .zp_code(loop_zp), .zn_code(loop_zn), .done(zq_done), .fail(zq_fail)
    );

    assign zq_trim = zq_override ? trim_override : loop_trim;
    assign zp_code = zq_override ? zp_override : loop_zp;
    assign zn_code = zq_override ? zn_override : loop_zn;

    // read training
    logic [LANES-1:0]    lane_req, lane_ack, lane_flag, lane_started;
    logic [2:0]          lane_op;
    logic [7:0]          lane_words;
    logic [12:0]         lane_goal_a, lane_goal_b;
    logic [4*LANES-1:0]  lane_decision;
    logic [14*LANES-1:0] lane_counts;
    logic [1:0]          tx_sel;
    logic                arm_done;

    read_train #(.LANES(LANES)) u_train (
        .clk(clk), .rst_n(core_rst_n), .start(rt_start), .phase(rt_phase), .abort(abort),
        .coarse_words(coarse_words), .edge_words(edge_words),
        .done(rt_done), .fail(rt_fail), .fail_mask(rt_fail_mask),
        .lane_req(lane_req), .lane_op(lane_op), .lane_words(lane_words),
        .lane_goal_a(lane_goal_a), .lane_goal_b(lane_goal_b),
        .lane_ack(lane_ack), .lane_decision(lane_decision), .lane_count(lane_counts),
        .lane_flag(lane_flag),
        .code_write(code_write), .thr_write(thr_write), .write_data(reg_wdata),
        .delay_code(delay_code), .boost(boost_code), .thr(thr_code),
        .read_lane(lane_select), .read_zero(lane_zero), .read_thr(lane_thr), .read_target(lane_target),
        .read_height(lane_height), .read_count(lane_count),
        .tx_sel(tx_sel), .arm_done(arm_done)
    );

    always_comb begin
        lane_delay = '0;
        for (int b = 5; b >= 0; b--)
            lane_delay[b] = (b == 5) ? delay_code[6*lane_select + 5]
                                     : lane_delay[b + 1] ^ delay_code[6*lane_select + b];
    end

    // lanes
    logic [3:0]          rd_select;

    for (genvar l = 0; l < LANES; l++) begin : g_lane
        lane_rx u_lane (
            .rst_n(rst_n), .clk2g(rx_clk2g[l]), .bits(rx_bits[16*l +: 16]),
            .cmd_req(lane_req[l]), .cmd_op(lane_op), .cmd_words(lane_words),
            .cmd_goal_a(lane_goal_a), .cmd_goal_b(lane_goal_b), .cmd_mask(measure_mask),
            .ack(lane_ack[l]), .decision(lane_decision[4*l +: 4]), .count(lane_counts[14*l +: 14]),
            .flag(lane_flag[l]),
            .started(lane_started[l]),
            .rd_select(rd_select), .rd_data(rx_word[64*l +: 64])
        );
    end

    // Received words: once every lane has started on the marker, all lanes are
    // read from entry 0 on, one entry a cycle, at a fixed lag behind the writes.
    // The first read follows the synchroniser in the same cycle, because a cycle
    // more would leave the read too close to the entry's next write.
    logic [LANES-1:0] started_sync;
    logic [3:0]       rd_next;
    logic             reading, first_read;

    sync_bits #(.WIDTH(LANES)) u_started_sync (
        .clk(clk), .rst_n(core_rst_n), .d(lane_started), .q(started_sync)
    );

    assign first_read = arm_done && !reading && started_sync == '1;
    assign rd_select  = reading ? rd_next : {3'b000, first_read};
    assign rx_valid   = reading || first_read;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            reading <= 1'b0;
            rd_next <= '0;
        end else if (!arm_done) begin
            reading <= 1'b0;
            rd_next <= '0;
        end else if (reading) begin
            rd_next <= {rd_next[2:0], rd_next[3]};
        end else if (first_read) begin
            reading <= 1'b1;
            rd_next <= 4'b0010;
        end
    end

    // ------------------------------------------------------------------
    // Transmit words. One generator serves every lane. Its sequence is mapped once
    // over a window of 228 bits, and lane l takes the 48 bits that start 12 * SLOT[l]
    // bits into it, so every lane sends the same PRBS-15 at a lead of its own. The
    // slots keep the lanes beside a lane, and the two on either side of it, at
    // least 24 symbols apart. The generator stands at zero, which maps to no symbol
    // bit, while another pattern is sent.
    localparam int LEAD   = 12;
    localparam int WINDOW = 48 + 15 * LEAD;
    localparam logic [63:0] SLOT = {4'd9, 4'd3, 4'd15, 4'd11, 4'd6, 4'd1, 4'd10, 4'd13,
                                    4'd4, 4'd7, 4'd12, 4'd2, 4'd5, 4'd8, 4'd14, 4'd0};

    logic [2:0]  mode;
    logic [1:0]  frame_count;
    logic        prbs_on, prbs_was_on;
    logic [63:0] common, common_q;

    always_comb begin
        if (training)
            mode = (tx_sel == 2'd3) ? 3'd7 : {1'b0, tx_sel};
        else
            mode = tx_mode;
        prbs_on = mode == 3'd1;
        case (mode)
            3'd1:    common = '0;
            3'd2:    common = (frame_count == 2'd0) ? MARKER : MIDDLE;
            3'd3:    common = {tx_pattern, tx_pattern};
            3'd7:    common = MARKER;
            default: common = MIDDLE;
        endcase
    end

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            frame_count <= '0;
            prbs_was_on <= 1'b0;
            common_q    <= MIDDLE;
        end else begin
            frame_count <= frame_count + 2'd1;
            prbs_was_on <= prbs_on;
            common_q    <= common;
        end
    end

    logic [14:0]           tx_state, tx_state_next;
    logic [WINDOW-1:0]     tx_seq;
    logic [WINDOW/3*4-1:0] tx_mapped;

    // No reset: the core clock runs in reset, where the pattern is the middle symbol.
    always_ff @(posedge clk) begin
        if (!prbs_on)
            tx_state <= '0;
        else if (!prbs_was_on)
            tx_state <= 15'h7FFF;
        else
            tx_state <= tx_state_next;
    end

    prbs15_ext #(.BITS(WINDOW), .STEP(48)) u_ext (.state(tx_state), .bits(tx_seq), .state_next(tx_state_next));
    pam3_map #(.PAIRS(WINDOW / 3)) u_map (.bits(tx_seq), .word(tx_mapped));

    for (genvar l = 0; l < LANES; l++) begin : g_tx
        assign tx_word[64*l +: 64] = tx_mapped[16 * int'(SLOT[4*l +: 4]) +: 64] | common_q;
    end

endmodule
