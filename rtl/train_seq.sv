// Training sequencer

module train_seq #(
    parameter int LANES = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             measure,
    input  logic             zq_override,
    input  logic             rx_override,
    input  logic [19:0]      timeout_zq,
    input  logic [19:0]      timeout_zero,
    input  logic [19:0]      timeout_coarse,
    input  logic [19:0]      timeout_edge,
    input  logic [19:0]      timeout_fine,
    input  logic [19:0]      timeout_align,
    input  logic [19:0]      timeout_measure,
    input  logic [19:0]      timeout_train,

    output logic             zq_start,
    input  logic             zq_done,
    input  logic [1:0]       zq_fail,

    output logic             rt_start,
    output logic [2:0]       rt_phase,
    input  logic             rt_done,
    input  logic [2:0]       rt_fail,
    input  logic [LANES-1:0] rt_fail_mask,

    output logic             abort,
    output logic             training,
    output logic [7:0]       status,
    output logic             busy,
    output logic             passed,
    output logic             failed,
    output logic [LANES-1:0] lane_mask,
    output logic [19:0]      train_time
);

    localparam logic [2:0] S_IDLE    = 3'd0;
    localparam logic [2:0] S_ZQ      = 3'd1;
    localparam logic [2:0] S_ZERO    = 3'd2;
    localparam logic [2:0] S_ALIGN   = 3'd6;
    localparam logic [2:0] S_MEASURE = 3'd7;

    localparam logic [7:0] STATUS_DONE     = 8'h10;
    localparam logic [7:0] STATUS_MEASURED = 8'h11;
    localparam logic [7:0] STATUS_TRAIN_TO = 8'h98;

    logic [2:0]  state;
    logic [19:0] timer;

    function automatic logic [19:0] limit_of(input logic [2:0] which);
        case (which)
            3'd1:    return timeout_zq;
            3'd2:    return timeout_zero;
            3'd3:    return timeout_coarse;
            3'd4:    return timeout_edge;
            3'd5:    return timeout_fine;
            3'd6:    return timeout_align;
            default: return timeout_measure;
        endcase
    endfunction

    // next state, skipping what the overrides replace
    function automatic logic [2:0] after(input logic [2:0] which);
        if (which == S_ZQ)
            return rx_override ? S_ALIGN : S_ZERO;
        return which + 3'd1;
    endfunction

    assign busy = (state != S_IDLE);
    assign training = busy && state != S_MEASURE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_IDLE;
            timer      <= '0;
            zq_start   <= 1'b0;
            rt_start   <= 1'b0;
            rt_phase   <= '0;
            abort      <= 1'b0;
            status     <= '0;
            passed     <= 1'b0;
            failed     <= 1'b0;
            lane_mask  <= '0;
            train_time <= '0;
        end else begin
            zq_start <= 1'b0;
            rt_start <= 1'b0;
            abort    <= 1'b0;

            if (training && train_time != 20'hFFFFF)
                train_time <= train_time + 20'd1;

            case (state)
                S_IDLE: begin
                    if (start) begin
                        passed     <= 1'b0;
                        failed     <= 1'b0;
                        lane_mask  <= '0;
                        train_time <= 20'd1;
                        if (zq_override) begin
                            state    <= after(S_ZQ);
                            status   <= {5'd0, after(S_ZQ)};
                            timer    <= limit_of(after(S_ZQ));
                            rt_start <= 1'b1;
                            rt_phase <= after(S_ZQ);
                        end else begin
                            state    <= S_ZQ;
                            status   <= {5'd0, S_ZQ};
                            timer    <= timeout_zq;
                            zq_start <= 1'b1;
                        end
                    end else if (measure) begin
                        state    <= S_MEASURE;
                        status   <= {5'd0, S_MEASURE};
                        timer    <= timeout_measure;
                        rt_start <= 1'b1;
                        rt_phase <= S_MEASURE;
                    end
                end

                default: begin
                    timer <= timer - 20'd1;

                    // the whole training has its own time-out on top of the states' ones
                    if (training && train_time >= timeout_train) begin
                        abort  <= 1'b1;
                        status <= STATUS_TRAIN_TO;
                        failed <= 1'b1;
                        state  <= S_IDLE;
                    end else if (timer == 20'd0) begin
                        // time-out: stop the engines, keep the codes of this moment
                        abort  <= 1'b1;
                        status <= {5'b10010, state};
                        failed <= 1'b1;
                        state  <= S_IDLE;
                    end else if (state == S_ZQ && zq_done) begin
                        if (zq_fail != 2'd0) begin
                            status <= {6'b100000, zq_fail};
                            failed <= 1'b1;
                            state  <= S_IDLE;
                        end else begin
                            state    <= after(S_ZQ);
                            status   <= {5'd0, after(S_ZQ)};
                            timer    <= limit_of(after(S_ZQ));
                            rt_start <= 1'b1;
                            rt_phase <= after(S_ZQ);
                        end
                    end else if (state != S_ZQ && rt_done) begin
                        if (rt_fail != 3'd0) begin
                            status    <= {5'b10000, rt_fail};
                            lane_mask <= rt_fail_mask;
                            failed    <= 1'b1;
                            state     <= S_IDLE;
                        end else if (state == S_MEASURE) begin
                            status <= STATUS_MEASURED;
                            state  <= S_IDLE;
                        end else if (state == S_ALIGN) begin
                            status <= STATUS_DONE;
                            passed <= 1'b1;
                            state  <= S_IDLE;
                        end else begin
                            state    <= after(state);
                            status   <= {5'd0, after(state)};
                            timer    <= limit_of(after(state));
                            rt_start <= 1'b1;
                            rt_phase <= after(state);
                        end
                    end
                end
            endcase
        end
    end

endmodule
