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
    output logic [19:0]         timeout_zq,
    output logic [19:0]         timeout_zero,
    output logic [19:0]         timeout_coarse,
    output logic [19:0]         timeout_edge,
    output logic [19:0]         timeout_fine,
    output logic [19:0]         timeout_align,
    output logic [19:0]         timeout_measure,
    output logic [6*LANES-1:0]  delay_override,
    output logic [3*LANES-1:0]  boost_override,
    output logic [28*LANES-1:0] thr_override,

    input  logic [7:0]          status,
    input  logic                busy,
    input  logic                passed,
    input  logic                failed,
    input  logic                overflow,
    input  logic [LANES-1:0]    lane_mask,
    input  logic [19:0]         train_time,
    input  logic [5:0]          zn_code,
    input  logic [5:0]          zp_code,
    input  logic [6:0]          zq_trim,
    input  logic [6*LANES-1:0]  delay_use,
    input  logic [3*LANES-1:0]  boost_use,
    input  logic [8*LANES-1:0]  eye_height,
    input  logic [28*LANES-1:0] thr_use,
    input  logic [28*LANES-1:0] zero_code,
    input  logic [48*LANES-1:0] counts
);

    localparam logic [7:0] A_CTRL       = 8'h00;
    localparam logic [7:0] A_STATUS     = 8'h01;
    localparam logic [7:0] A_TRAIN_TIME = 8'h02;
    localparam logic [7:0] A_ZQ_CODE    = 8'h03;
    localparam logic [7:0] A_ZQ_OVR     = 8'h04;
    localparam logic [7:0] A_TX_PATTERN = 8'h05;
    localparam logic [7:0] A_WINDOW     = 8'h06;

    logic [19:0] timeouts [7];

    assign timeout_zq      = timeouts[0];
    assign timeout_zero    = timeouts[1];
    assign timeout_coarse  = timeouts[2];
    assign timeout_edge    = timeouts[3];
    assign timeout_fine    = timeouts[4];
    assign timeout_align   = timeouts[5];
    assign timeout_measure = timeouts[6];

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
            timeouts[0]    <= 20'd1500;
            timeouts[1]    <= 20'd800;
            timeouts[2]    <= 20'd16000;
            timeouts[3]    <= 20'd9000;
            timeouts[4]    <= 20'd4000;
            timeouts[5]    <= 20'd1000;
            timeouts[6]    <= 20'd600;
            for (int l = 0; l < LANES; l++) begin
                delay_override[6*l +: 6] <= 6'd32;
                boost_override[3*l +: 3] <= 3'd0;
                thr_override[28*l +: 28] <= {4{7'd64}};
            end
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
                    end
                    default: begin
                        if (reg_addr >= 8'h08 && reg_addr <= 8'h0E)
                            timeouts[reg_addr[2:0]] <= reg_wdata[19:0];
                        for (int l = 0; l < LANES; l++) begin
                            if (reg_addr[7:4] == 4'h4 && reg_addr[3:0] == 4'(l)) begin
                                delay_override[6*l +: 6] <= reg_wdata[5:0];
                                boost_override[3*l +: 3] <= reg_wdata[10:8];
                            end
                            if (reg_addr[7:4] == 4'h5 && reg_addr[3:0] == 4'(l))
                                thr_override[28*l +: 28] <= {reg_wdata[30:24], reg_wdata[22:16],
                                                             reg_wdata[14:8], reg_wdata[6:0]};
                        end
                    end
                endcase
            end
        end
    end

    // Reads come one cycle after the address. The lane codes and counts are held
    // while no measurement runs, which is when they are meant to be read.
    function automatic logic [31:0] thr_word(input logic [27:0] codes);
        return {1'b0, codes[27:21], 1'b0, codes[20:14], 1'b0, codes[13:7], 1'b0, codes[6:0]};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        logic [31:0] data;
        logic [3:0]  lane;

        if (!rst_n) begin
            data = '0;
            lane = '0;
            reg_rdata <= '0;
        end else begin
            data = '0;
            case (reg_addr)
                A_CTRL:       data = {25'd0, tx_mode, rx_override, zq_override, 2'b00};
                A_STATUS:     data = {lane_mask, 4'd0, overflow, failed, passed, busy, status};
                A_TRAIN_TIME: data = {12'd0, train_time};
                A_ZQ_CODE:    data = {9'd0, zq_trim, 2'd0, zp_code, 2'd0, zn_code};
                A_ZQ_OVR:     data = {9'd0, trim_override, 2'd0, zp_override, 2'd0, zn_override};
                A_TX_PATTERN: data = tx_pattern;
                A_WINDOW:     data = {16'd0, edge_words, coarse_words};
                default: begin
                    lane = reg_addr[3:0];
                    case (reg_addr[7:4])
                        4'h0: if (reg_addr[3] && reg_addr[2:0] != 3'd7)
                                  data = {12'd0, timeouts[reg_addr[2:0]]};
                        4'h2: data = {8'd0, eye_height[8*lane +: 8], 5'd0, boost_use[3*lane +: 3],
                                      2'd0, delay_use[6*lane +: 6]};
                        4'h3: data = thr_word(thr_use[28*lane +: 28]);
                        4'h4: data = {21'd0, boost_override[3*lane +: 3], 2'd0,
                                      delay_override[6*lane +: 6]};
                        4'h5: data = thr_word(thr_override[28*lane +: 28]);
                        4'h6: data = thr_word(zero_code[28*lane +: 28]);
                        4'h8, 4'h9, 4'hA, 4'hB:
                            data = {20'd0, counts[12*reg_addr[5:0] +: 12]};
                        default: ;
                    endcase
                end
            endcase
            reg_rdata <= data;
        end
    end

endmodule
