// Register file

module dq_regs #(
    parameter int LANES = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [7:0]          reg_addr,
    input  logic [31:0]         reg_wdata,
    input  logic                reg_we,
    output logic [31:0]         reg_rdata,

    output logic                start,
    output logic                measure,
    output logic                zq_override,
    output logic                rx_override,
    output logic [2:0]          tx_mode,
    output logic [5:0]          zn_override,
    output logic [5:0]          zp_override,
    output logic [6:0]          trim_override,
    output logic [31:0]         tx_pattern,
    output logic [7:0]          coarse_words,
    output logic [7:0]          edge_words,
    output logic [3:0]          measure_mask,
    output logic [19:0]         timeout_zq,
    output logic [19:0]         timeout_zero,
    output logic [19:0]         timeout_coarse,
    output logic [19:0]         timeout_edge,
    output logic [19:0]         timeout_fine,
    output logic [19:0]         timeout_align,
    output logic [19:0]         timeout_measure,
    output logic [19:0]         timeout_train,
    output logic [3:0]          lane_select,
    output logic [6*LANES-1:0]  delay_override,
    output logic [3*LANES-1:0]  boost_override,
    output logic [28*LANES-1:0] thr_override,

    input  logic [7:0]          status,
    input  logic                busy,
    input  logic                passed,
    input  logic                failed,
    input  logic [LANES-1:0]    lane_mask,
    input  logic [19:0]         train_time,
    input  logic [5:0]          zn_code,
    input  logic [5:0]          zp_code,
    input  logic [6:0]          zq_trim,
    input  logic [5:0]          lane_delay,
    input  logic [2:0]          lane_boost,
    input  logic [7:0]          lane_height,
    input  logic [27:0]         lane_thr,
    input  logic [27:0]         lane_zero,
    input  logic [13:0]         lane_count
);

    localparam logic [7:0] A_CTRL       = 8'h00;
    localparam logic [7:0] A_STATUS     = 8'h01;
    localparam logic [7:0] A_TRAIN_TIME = 8'h02;
    localparam logic [7:0] A_ZQ_CODE    = 8'h03;
    localparam logic [7:0] A_ZQ_OVR     = 8'h04;
    localparam logic [7:0] A_TX_PATTERN = 8'h05;
    localparam logic [7:0] A_WINDOW     = 8'h06;
    localparam logic [7:0] A_LANE_SEL   = 8'h07;
    localparam logic [7:0] A_LANE_CODE  = 8'h10;
    localparam logic [7:0] A_LANE_THR   = 8'h11;
    localparam logic [7:0] A_LANE_OVR   = 8'h12;
    localparam logic [7:0] A_THR_OVR    = 8'h13;
    localparam logic [7:0] A_ZERO_CODE  = 8'h14;
    localparam logic [7:0] A_COUNT      = 8'h15;

    logic [19:0] timeouts [8];

    assign timeout_zq      = timeouts[0];
    assign timeout_zero    = timeouts[1];
    assign timeout_coarse  = timeouts[2];
    assign timeout_edge    = timeouts[3];
    assign timeout_fine    = timeouts[4];
    assign timeout_align   = timeouts[5];
    assign timeout_measure = timeouts[6];
    assign timeout_train   = timeouts[7];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start          <= 1'b0;
            measure        <= 1'b0;
            zq_override    <= 1'b0;
            rx_override    <= 1'b0;
            tx_mode        <= '0;
            zn_override    <= 6'd32;
            zp_override    <= 6'd32;
            trim_override  <= 7'd64;
            tx_pattern     <= 32'h5555_5555;
            coarse_words   <= 8'd20;
            edge_words     <= 8'd80;
            measure_mask   <= 4'hF;
            lane_select    <= '0;
            timeouts[0]    <= 20'd1500;
            timeouts[1]    <= 20'd1600;
            timeouts[2]    <= 20'd16000;
            timeouts[3]    <= 20'd9000;
            timeouts[4]    <= 20'd4000;
            timeouts[5]    <= 20'd1000;
            timeouts[6]    <= 20'd600;
            timeouts[7]    <= 20'd25000;
        end else begin
            start   <= 1'b0;
            measure <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL: begin
                        start       <= reg_wdata[0];
                        measure     <= reg_wdata[1];
                        zq_override <= reg_wdata[2];
                        rx_override <= reg_wdata[3];
                        tx_mode     <= reg_wdata[6:4];
                    end
                    A_ZQ_OVR: begin
                        zn_override   <= reg_wdata[5:0];
                        zp_override   <= reg_wdata[13:8];
                        trim_override <= reg_wdata[22:16];
                    end
                    A_TX_PATTERN: tx_pattern <= reg_wdata;
                    A_WINDOW: begin
                        coarse_words <= reg_wdata[7:0];
                        edge_words   <= reg_wdata[15:8];
                        measure_mask <= reg_wdata[19:16];
                    end
                    A_LANE_SEL: lane_select <= reg_wdata[3:0];
                    default: begin
                        if (reg_addr[7:3] == 5'b00001)
                            timeouts[reg_addr[2:0]] <= reg_wdata[19:0];
                    end
                endcase
            end
        end
    end

    // Override codes of every lane, written through the lane window, each
    // register loaded through a clock gate of its own
    for (genvar l = 0; l < LANES; l++) begin : g_override
        logic        code_clock, thr_clock;
        logic [5:0]  delay_l;
        logic [2:0]  boost_l;
        logic [27:0] thr_l;

        clock_gate u_code_gate (
            .clk(clk), .enable(!rst_n || (reg_we && reg_addr == A_LANE_OVR && lane_select == 4'(l))),
            .gated(code_clock)
        );
        clock_gate u_thr_gate (
            .clk(clk), .enable(!rst_n || (reg_we && reg_addr == A_THR_OVR && lane_select == 4'(l))),
            .gated(thr_clock)
        );

        always_ff @(posedge code_clock or negedge rst_n) begin
            if (!rst_n) begin
                delay_l <= 6'd32;
                boost_l <= 3'd0;
            end else begin
                delay_l <= reg_wdata[5:0];
                boost_l <= reg_wdata[10:8];
            end
        end

        always_ff @(posedge thr_clock or negedge rst_n) begin
            if (!rst_n)
                thr_l <= {4{7'd64}};
            else
                thr_l <= {reg_wdata[30:24], reg_wdata[22:16], reg_wdata[14:8], reg_wdata[6:0]};
        end

        assign delay_override[6*l +: 6]  = delay_l;
        assign boost_override[3*l +: 3]  = boost_l;
        assign thr_override[28*l +: 28] = thr_l;
    end

    // Reads come one cycle after the address. The lane window shows the lane in
    // LANE_SEL and is meant to be read while no training or measurement runs.
    function automatic logic [31:0] thr_word(input logic [27:0] codes);
        return {1'b0, codes[27:21], 1'b0, codes[20:14], 1'b0, codes[13:7], 1'b0, codes[6:0]};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        logic [31:0] data;

        if (!rst_n) begin
            data = '0;
            reg_rdata <= '0;
        end else begin
            data = '0;
            case (reg_addr)
                A_CTRL:       data = {25'd0, tx_mode, rx_override, zq_override, 2'b00};
                A_STATUS:     data = {lane_mask, 5'd0, failed, passed, busy, status};
                A_TRAIN_TIME: data = {12'd0, train_time};
                A_ZQ_CODE:    data = {9'd0, zq_trim, 2'd0, zp_code, 2'd0, zn_code};
                A_ZQ_OVR:     data = {9'd0, trim_override, 2'd0, zp_override, 2'd0, zn_override};
                A_TX_PATTERN: data = tx_pattern;
                A_WINDOW:     data = {12'd0, measure_mask, edge_words, coarse_words};
                A_LANE_SEL:   data = {28'd0, lane_select};
                A_LANE_CODE:  data = {8'd0, lane_height, 5'd0, lane_boost, 2'd0, lane_delay};
                A_LANE_THR:   data = thr_word(lane_thr);
                A_LANE_OVR:   data = {21'd0, boost_override[3*lane_select +: 3], 2'd0,
                                      delay_override[6*lane_select +: 6]};
                A_THR_OVR:    data = thr_word(thr_override[28*lane_select +: 28]);
                A_ZERO_CODE:  data = thr_word(lane_zero);
                A_COUNT:      data = {18'd0, lane_count};
                default: begin
                    if (reg_addr[7:3] == 5'b00001)
                        data = {12'd0, timeouts[reg_addr[2:0]]};
                end
            endcase
            reg_rdata <= data;
        end
    end

endmodule
