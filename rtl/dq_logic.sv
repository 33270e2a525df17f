// Logic of the DQ slice: the controller and one lane block a lane

module dq_logic #(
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

    // buses between the controller and the lanes
    logic                cmd_valid, code_valid, tx_prbs, rd_start;
    logic [3:0]          cmd_lane, cmd_mask;
    logic [2:0]          cmd_op, code_boost;
    logic [7:0]          cmd_words;
    logic [5:0]          code_target;
    logic [27:0]         code_thr;
    logic [63:0]         tx_common;
    logic [LANES-1:0]    lane_ack, lane_flag, lane_started, lane_slip;
    logic [4*LANES-1:0]  lane_decision;
    logic [14*LANES-1:0] lane_count;
    logic [3:0]          read_lane;

    dq_ctrl #(.LANES(LANES)) u_core (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .zq_cmp(zq_cmp), .zq_clk(zq_clk), .zq_null(zq_null), .zq_sel_pu(zq_sel_pu), .zq_trim(zq_trim),
        .zp_code(zp_code), .zn_code(zn_code),
        .cmd_valid(cmd_valid), .cmd_lane(cmd_lane), .cmd_op(cmd_op), .cmd_words(cmd_words),
        .cmd_mask(cmd_mask),
        .code_valid(code_valid), .code_target(code_target), .code_boost(code_boost), .code_thr(code_thr),
        .tx_prbs(tx_prbs), .tx_common(tx_common), .rd_start(rd_start), .read_lane(read_lane),
        .lane_ack(lane_ack), .lane_decision(lane_decision), .lane_count(lane_count[14*LANES-1 -: 14]),
        .lane_flag(lane_flag), .lane_started(lane_started), .lane_slip(lane_slip),
        .rx_valid(rx_valid), .status(status)
    );

    for (genvar l = 0; l < LANES; l++) begin : g_lane
        logic [13:0] count_in;

        // counts pass from lane to lane toward the controller
        if (l == 0) begin : g_first
            assign count_in = '0;
        end else begin : g_next
            assign count_in = lane_count[14*(l-1) +: 14];
        end

        lane_rx u_lane (
            .rst_n(rst_n), .lane_index(4'(l)),
            .clk2g(rx_clk2g[l]), .bits(rx_bits[16*l +: 16]),
            .clk(clk),
            .cmd_valid(cmd_valid), .cmd_lane(cmd_lane), .cmd_op(cmd_op), .cmd_words(cmd_words),
            .cmd_mask(cmd_mask),
            .code_valid(code_valid), .code_target(code_target), .code_boost(code_boost), .code_thr(code_thr),
            .tx_prbs(tx_prbs), .tx_common(tx_common), .rd_start(rd_start),
            .read_lane(read_lane), .count_in(count_in),
            .ack(lane_ack[l]), .decision(lane_decision[4*l +: 4]), .count(lane_count[14*l +: 14]),
            .flag(lane_flag[l]), .started(lane_started[l]), .slip(lane_slip[l]),
            .delay_code(delay_code[6*l +: 6]), .boost_code(boost_code[3*l +: 3]),
            .thr_code(thr_code[28*l +: 28]),
            .tx_word(tx_word[64*l +: 64]), .rx_word(rx_word[64*l +: 64])
        );
    end

endmodule
