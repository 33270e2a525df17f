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
    output logic                code_write,
    output logic                thr_write,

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
    input  logic [5:0]          lane_target,
    input  logic [2:0]          lane_boost,
    input  logic [7:0]          lane_height,
    input  logic [27:0]         lane_thr,
    input  logic [27:0]         lane_zero,
    input  logic [13:0]         lane_count,
    input  logic [LANES-1:0]    lane_slip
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
    localparam logic [7:0] A_SLIP       = 8'h16;

    localparam logic [31:0]  ZQ_RESET      = 32'h0040_2020;
    localparam logic [31:0]  PATTERN_RESET = 32'h5555_5555;
    localparam logic [31:0]  WINDOW_RESET  = 32'h000F_5014;
    localparam logic [159:0] TIMEOUT_RESET = {20'd25000, 20'd600, 20'd1000, 20'd4000,
                                              20'd9000, 20'd16000, 20'd1600, 20'd1500};

    logic [159:0] timeouts;

    assign timeout_zq      = timeouts[19:0];
    assign timeout_zero    = timeouts[39:20];
    assign timeout_coarse  = timeouts[59:40];
    assign timeout_edge    = timeouts[79:60];
    assign timeout_fine    = timeouts[99:80];
    assign timeout_align   = timeouts[119:100];
    assign timeout_measure = timeouts[139:120];
    assign timeout_train   = timeouts[159:140];

    // Writes. Every register is loaded through a clock gate of its own, which stays open
    // in reset. Its flops then take their reset values from one of two shared copies of
    // the write data, one forced to 0 in reset and one forced to 1, so no flop needs a
    // reset or a hold multiplexer of its own.
    logic [31:0] data_zero, data_one;
    logic [11:0] write_clock;
    logic [11:0] write_enable;

    assign data_zero = reg_wdata & {32{rst_n}};
    assign data_one  = reg_wdata | {32{!rst_n}};

    // the write data, or in reset the register's reset value
    function automatic logic [31:0] loaded(input logic [31:0] reset_value, input logic [31:0] one,
                                           input logic [31:0] zero);
        return (reset_value & one) | (~reset_value & zero);
    endfunction

    always_comb begin
        write_enable = {12{!rst_n}};
        if (reg_we) begin
            write_enable[0] = write_enable[0] || reg_addr == A_CTRL;
            write_enable[1] = write_enable[1] || reg_addr == A_ZQ_OVR;
            write_enable[2] = write_enable[2] || reg_addr == A_TX_PATTERN;
            write_enable[3] = write_enable[3] || reg_addr == A_WINDOW;
            for (int i = 0; i < 8; i++)
                write_enable[4 + i] = write_enable[4 + i] || reg_addr == 8'h08 + 8'(i);
        end
    end

    for (genvar r = 0; r < 12; r++) begin : g_write_gate
        clock_gate u_gate (.clk(clk), .enable(write_enable[r]), .gated(write_clock[r]));
    end

    always_ff @(posedge write_clock[0]) begin
        zq_override <= data_zero[2];
        rx_override <= data_zero[3];
        tx_mode     <= data_zero[6:4];
    end

    logic [31:0] zq_load, window_load;

    assign zq_load     = loaded(ZQ_RESET, data_one, data_zero);
    assign window_load = loaded(WINDOW_RESET, data_one, data_zero);

    always_ff @(posedge write_clock[1]) begin
        zn_override   <= zq_load[5:0];
        zp_override   <= zq_load[13:8];
        trim_override <= zq_load[22:16];
    end

    always_ff @(posedge write_clock[2])
        tx_pattern <= loaded(PATTERN_RESET, data_one, data_zero);

    always_ff @(posedge write_clock[3]) begin
        coarse_words <= window_load[7:0];
        edge_words   <= window_load[15:8];
        measure_mask <= window_load[19:16];
    end

    for (genvar i = 0; i < 8; i++) begin : g_timeout
        logic [31:0] timeout_load;
        logic [19:0] timeout;

        assign timeout_load = loaded({12'd0, TIMEOUT_RESET[20*i +: 20]}, data_one, data_zero);

        always_ff @(posedge write_clock[4 + i])
            timeout <= timeout_load[19:0];

        assign timeouts[20*i +: 20] = timeout;
    end

    // pulses and the lane select
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            measure     <= 1'b0;
            lane_select <= '0;
        end else begin
            start   <= reg_we && reg_addr == A_CTRL && reg_wdata[0];
            measure <= reg_we && reg_addr == A_CTRL && reg_wdata[1];
            if (reg_we && reg_addr == A_LANE_SEL)
                lane_select <= reg_wdata[3:0];
        end
    end

    // Override writes go straight to the selected lane's code registers in read_train.
    assign code_write = reg_we && reg_addr == A_LANE_OVR;
    assign thr_write  = reg_we && reg_addr == A_THR_OVR;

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
                A_LANE_OVR:   data = {21'd0, lane_boost, 2'd0, lane_target};
                A_THR_OVR:    data = thr_word(lane_thr);
                A_ZERO_CODE:  data = thr_word(lane_zero);
                A_COUNT:      data = {18'd0, lane_count};
                A_SLIP:       data = 32'(lane_slip);
                default: begin
                    if (reg_addr[7:3] == 5'b00001)
                        data = {12'd0, timeouts[20*reg_addr[2:0] +: 20]};
                end
            endcase
            reg_rdata <= data;
        end
    end

endmodule
