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
    localparam logic [63:0] MARKER = {32'h0000_0000, 32'hFFFF_FFFF};

    logic core_rst_n;

    reset_sync u_core_rst (.clk(clk), .rst_n(rst_n), .rst_out_n(core_rst_n));

    // registers
    logic        start, measure, zq_override, rx_override;
    logic [2:0]  tx_mode;
    logic [5:0]  zn_override, zp_override;
    logic [6:0]  trim_override;
    logic [31:0] tx_pattern;
    logic [7:0]  coarse_words, edge_words;
    logic [19:0] timeout_zq, timeout_zero, timeout_coarse, timeout_edge;
    logic [19:0] timeout_fine, timeout_align, timeout_measure;
    logic [6*LANES-1:0]  delay_override, delay_use;
    logic [3*LANES-1:0]  boost_override;
    logic [28*LANES-1:0] thr_override;
    logic [8*LANES-1:0]  eye_height;
    logic [28*LANES-1:0] zero_code;
    logic [48*LANES-1:0] lane_counts;
    logic [19:0]         train_time;
    logic                busy, passed, failed, overflow_any;
    logic [LANES-1:0]    lane_mask;

    dq_regs #(.LANES(LANES)) u_regs (
        .clk(clk), .rst_n(core_rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .start(start), .measure(measure), .zq_override(zq_override), .rx_override(rx_override),
        .tx_mode(tx_mode), .zn_override(zn_override), .zp_override(zp_override),
        .trim_override(trim_override), .tx_pattern(tx_pattern),
        .coarse_words(coarse_words), .edge_words(edge_words),
        .timeout_zq(timeout_zq), .timeout_zero(timeout_zero), .timeout_coarse(timeout_coarse),
        .timeout_edge(timeout_edge), .timeout_fine(timeout_fine),
        .timeout_align(timeout_align), .timeout_measure(timeout_measure),
        .delay_override(delay_override), .boost_override(boost_override),
        .thr_override(thr_override),
        .status(status), .busy(busy), .passed(passed), .failed(failed),
        .overflow(overflow_any), .lane_mask(lane_mask), .train_time(train_time),
        .zn_code(zn_code), .zp_code(zp_code), .zq_trim(zq_trim),
        .delay_use(delay_use), .boost_use(boost_code), .eye_height(eye_height),
        .thr_use(thr_code), .zero_code(zero_code), .counts(lane_counts)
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
    logic                lane_req;
    logic [2:0]          lane_op;
    logic [7:0]          lane_words;
    logic [LANES-1:0]    lane_ack, lane_flag, lane_overflow;
    logic [6*LANES-1:0]  train_delay;
    logic [3*LANES-1:0]  train_boost;
    logic [28*LANES-1:0] train_thr;
    logic [1:0]          tx_sel;
    logic                rx_lock;

    read_train #(.LANES(LANES)) u_train (
        .clk(clk), .rst_n(core_rst_n), .start(rt_start), .phase(rt_phase), .abort(abort),
        .coarse_words(coarse_words), .edge_words(edge_words),
        .done(rt_done), .fail(rt_fail), .fail_mask(rt_fail_mask),
        .lane_req(lane_req), .lane_op(lane_op), .lane_words(lane_words),
        .lane_ack(lane_ack), .lane_counts(lane_counts), .lane_flag(lane_flag),
        .delay(train_delay), .boost(train_boost), .thr(train_thr), .zero_code(zero_code),
        .eye_height(eye_height), .tx_sel(tx_sel), .rx_lock(rx_lock)
    );

    // Codes to the analog side, registered. An override delay is walked one code
    // every four cycles, so the strobe never sees a jump.
    logic [1:0] walk;

    always_ff @(posedge clk or negedge core_rst_n) begin
        logic [5:0] now, next;

        if (!core_rst_n) begin
            walk <= '0;
            now = '0;
            next = '0;
            for (int l = 0; l < LANES; l++) begin
                delay_use[6*l +: 6]  <= 6'd32;
                delay_code[6*l +: 6] <= 6'd32 ^ 6'd16;
                boost_code[3*l +: 3] <= '0;
                thr_code[28*l +: 28] <= {4{7'd64}};
            end
        end else begin
            walk <= walk + 2'd1;
            for (int l = 0; l < LANES; l++) begin
                now  = delay_use[6*l +: 6];
                next = now;
                if (!rx_override)
                    next = train_delay[6*l +: 6];
                else if (walk == 2'd0 && now < delay_override[6*l +: 6])
                    next = now + 6'd1;
                else if (walk == 2'd0 && now > delay_override[6*l +: 6])
                    next = now - 6'd1;
                delay_use[6*l +: 6]  <= next;
                delay_code[6*l +: 6] <= next ^ (next >> 1);
                boost_code[3*l +: 3] <= rx_override ? boost_override[3*l +: 3]
                                                    : train_boost[3*l +: 3];
                thr_code[28*l +: 28] <= rx_override ? thr_override[28*l +: 28]
                                                    : train_thr[28*l +: 28];
            end
        end
    end

    // lanes
    logic [LANES-1:0]    fifo_empty, fifo_read;
    logic [64*LANES-1:0] fifo_data;

    for (genvar l = 0; l < LANES; l++) begin : g_lane
        lane_rx u_lane (
            .rst_n(rst_n), .clk2g(rx_clk2g[l]), .bits(rx_bits[16*l +: 16]),
            .cmd_req(lane_req), .cmd_op(lane_op), .cmd_words(lane_words),
            .ack(lane_ack[l]), .counts(lane_counts[48*l +: 48]), .flag(lane_flag[l]),
            .overflow(lane_overflow[l]),
            .core_clk(clk), .core_rst_n(core_rst_n), .rd_en(fifo_read[l]),
            .rd_data(fifo_data[64*l +: 64]), .rd_empty(fifo_empty[l])
        );
    end

    logic [LANES-1:0] overflow_sync;

    sync_bits #(.WIDTH(LANES)) u_overflow_sync (
        .clk(clk), .rst_n(core_rst_n), .d(lane_overflow), .q(overflow_sync)
    );

    assign overflow_any = |overflow_sync;

    // Before the lanes lock, each FIFO is drained on its own. After it, all lanes
    // are read together, so a word leaves every lane in the same cycle.
    logic all_ready;

    assign all_ready = (fifo_empty == '0);
    assign fifo_read = rx_lock ? {LANES{all_ready}} : ~fifo_empty;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            rx_word  <= '0;
            rx_valid <= 1'b0;
        end else begin
            rx_valid <= rx_lock && all_ready;
            if (rx_lock && all_ready)
                rx_word <= fifo_data;
        end
    end

    // transmit words
    logic [64*LANES-1:0] prbs_word;
    logic [1:0]          frame_count;

    for (genvar l = 0; l < LANES; l++) begin : g_tx
        pam3_prbs_gen #(.SEED(15'h7FFF ^ (15'(l) << 11))) u_gen (
            .clk(clk), .rst_n(core_rst_n), .restart(start), .word(prbs_word[64*l +: 64])
        );
    end

    always_ff @(posedge clk or negedge core_rst_n) begin
        logic [2:0] mode;

        if (!core_rst_n) begin
            mode = '0;
            frame_count <= '0;
            tx_word     <= {LANES{MIDDLE}};
        end else begin
            frame_count <= frame_count + 2'd1;
            // training picks middle, PRBS, frame or one marker
            if (training)
                mode = {1'b0, tx_sel} == 3'd3 ? 3'd7 : {1'b0, tx_sel};
            else
                mode = tx_mode;
            case (mode)
                3'd1:    tx_word <= prbs_word;
                3'd2:    tx_word <= {LANES{(frame_count == 2'd0) ? MARKER : MIDDLE}};
                3'd3:    tx_word <= {LANES{tx_pattern, tx_pattern}};
                3'd7:    tx_word <= training ? {LANES{MARKER}} : {LANES{MIDDLE}};
                default: tx_word <= {LANES{MIDDLE}};
            endcase
        end
    end

endmodule
