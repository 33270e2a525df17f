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

    input  logic                zq_cmp,
    output logic                zq_clk,
    output logic                zq_null,
    output logic                zq_sel_pu,
    output logic [6:0]          zq_trim,
    output logic [5:0]          zp_code,
    output logic [5:0]          zn_code,

    output logic                cmd_valid,
    output logic [3:0]          cmd_lane,
    output logic [2:0]          cmd_op,
    output logic [7:0]          cmd_words,
    output logic [3:0]          cmd_mask,
    output logic                code_valid,
    output logic [5:0]          code_target,
    output logic [2:0]          code_boost,
    output logic [27:0]         code_thr,
    output logic                tx_prbs,
    output logic [63:0]         tx_common,
    output logic                rd_start,
    output logic [3:0]          read_lane,

    input  logic [LANES-1:0]    lane_ack,
    input  logic [4*LANES-1:0]  lane_decision,
    input  logic [13:0]         lane_count,
    input  logic [LANES-1:0]    lane_flag,
    input  logic [LANES-1:0]    lane_started,
    input  logic [LANES-1:0]    lane_slip,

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
    logic [2:0]          lane_boost;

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
        .lane_delay(lane_delay), .lane_target(lane_target), .lane_boost(lane_boost),
        .lane_height(lane_height), .lane_thr(lane_thr), .lane_zero(lane_zero),
        .lane_count(lane_count), .lane_slip(lane_slip)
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
    logic [1:0]       tx_sel;
    logic             arm_done;
    logic [LANES-1:0] started_sync;

    sync_bits #(.WIDTH(LANES)) u_started_sync (
        .clk(clk), .rst_n(core_rst_n), .d(lane_started), .q(started_sync)
    );

    read_train #(.LANES(LANES)) u_train (
        .clk(clk), .rst_n(core_rst_n), .start(rt_start), .phase(rt_phase), .abort(abort),
        .coarse_words(coarse_words), .edge_words(edge_words),
        .done(rt_done), .fail(rt_fail), .fail_mask(rt_fail_mask),
        .cmd_valid(cmd_valid), .cmd_lane(cmd_lane), .cmd_op(cmd_op), .cmd_words(cmd_words),
        .code_valid(code_valid), .code_target(code_target), .code_boost(code_boost), .code_thr(code_thr),
        .lane_ack(lane_ack), .lane_decision(lane_decision),
        .lane_flag(lane_flag), .lanes_started(started_sync),
        .code_write(code_write), .thr_write(thr_write), .write_data(reg_wdata),
        .read_lane(lane_select), .read_zero(lane_zero), .read_thr(lane_thr), .read_target(lane_target),
        .read_boost(lane_boost), .read_height(lane_height),
        .tx_sel(tx_sel), .arm_done(arm_done)
    );

    assign cmd_mask   = measure_mask;
    assign read_lane  = lane_select;
    assign lane_delay = lane_target;

    // Received words: once every lane has started on the marker, all lanes read
    // entry 0, then one entry a cycle, at a fixed lag behind their writes.
    logic reading;

    assign rd_start = arm_done && !reading && started_sync == '1;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            reading  <= 1'b0;
            rx_valid <= 1'b0;
        end else begin
            reading  <= arm_done && (reading || rd_start);
            rx_valid <= arm_done && (reading || rd_start);
        end
    end

    // ------------------------------------------------------------------
    // Transmit pattern, a few gates after the registers. The lanes send the PRBS from
    // their own generators and OR this word onto it; the PRBS maps to no symbol bit
    // while another pattern is sent.
    logic [2:0] mode;
    logic [1:0] frame_count;

    always_comb begin
        if (training)
            mode = (tx_sel == 2'd3) ? 3'd7 : {1'b0, tx_sel};
        else
            mode = tx_mode;
        tx_prbs = mode == 3'd1;
        case (mode)
            3'd1:    tx_common = '0;
            3'd2:    tx_common = (frame_count == 2'd0) ? MARKER : MIDDLE;
            3'd3:    tx_common = {tx_pattern, tx_pattern};
            3'd7:    tx_common = MARKER;
            default: tx_common = MIDDLE;
        endcase
    end

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n)
            frame_count <= '0;
        else
            frame_count <= frame_count + 2'd1;
    end

endmodule
