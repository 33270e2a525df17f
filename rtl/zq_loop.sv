// ZQ calibration loop

module zq_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       zq_cmp,
    output logic       zq_clk,
    output logic       zq_null,
    output logic       zq_sel_pu,
    output logic [6:0] zq_trim,
    output logic [5:0] zp_code,
    output logic [5:0] zn_code,
    output logic       done,
    output logic [1:0] fail
);

    localparam int SETTLE = 16;

    // Every code is read until one answer has VOTES readings, at most 2 VOTES - 1.
    localparam logic [2:0] VOTES = 3'd3;

    typedef enum logic [2:0] {
        Z_IDLE, Z_SETTLE, Z_STROBE, Z_READ, Z_DECIDE
    } zq_state_t;

    // legs: 0 comparator trim, 1 pull-down, 2 pull-up
    zq_state_t  state;
    logic [1:0] leg;
    logic [3:0] step;
    logic [4:0] timer;
    logic [6:0] code, low, high;
    logic       cmp_sync, cmp_at_low;
    logic [2:0] ones, zeros;
    logic [1:0] minority_low, minority_high;

    sync_bits u_cmp_sync (.clk(clk), .rst_n(rst_n), .d(zq_cmp), .q(cmp_sync));

    // highest code of each leg
    function automatic logic [6:0] top_code(input logic [1:0] which);
        return (which == 2'd0) ? 7'd127 : 7'd63;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        logic [6:0] low_next, high_next, pick;
        logic [2:0] ones_next, zeros_next;
        logic [1:0] minority;
        logic       vote, finished;

        if (!rst_n) begin
            low_next = '0;
            high_next = '0;
            pick = '0;
            ones_next = '0;
            zeros_next = '0;
            minority = '0;
            vote = 1'b0;
            finished = 1'b0;
            state         <= Z_IDLE;
            leg           <= '0;
            step          <= '0;
            timer         <= '0;
            code          <= '0;
            low           <= '0;
            high          <= '0;
            cmp_at_low    <= 1'b0;
            ones          <= '0;
            zeros         <= '0;
            minority_low  <= '0;
            minority_high <= '0;
            zq_clk        <= 1'b0;
            zq_null       <= 1'b0;
            zq_sel_pu     <= 1'b0;
            zq_trim       <= 7'd64;
            zp_code       <= 6'd32;
            zn_code       <= 6'd32;
            done          <= 1'b0;
            fail          <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                state   <= Z_IDLE;
                zq_clk  <= 1'b0;
                zq_null <= 1'b0;
            end else begin
                case (state)
                    Z_IDLE: begin
                        if (start) begin
                            leg       <= 2'd0;
                            step      <= '0;
                            code      <= '0;
                            ones      <= '0;
                            zeros     <= '0;
                            zq_null   <= 1'b1;
                            zq_sel_pu <= 1'b0;
                            zq_trim   <= '0;
                            fail      <= '0;
                            timer     <= SETTLE[4:0];
                            state     <= Z_SETTLE;
                        end
                    end

                    // let the replica and the trim DAC settle, then strobe
                    Z_SETTLE: begin
                        timer <= timer - 5'd1;
                        if (timer == 5'd1) begin
                            zq_clk <= 1'b1;
                            timer  <= 5'd2;
                            state  <= Z_STROBE;
                        end
                    end

                    Z_STROBE: begin
                        timer <= timer - 5'd1;
                        if (timer == 5'd1) begin
                            zq_clk <= 1'b0;
                            timer  <= 5'd3;
                            state  <= Z_READ;
                        end
                    end

                    Z_READ: begin
                        timer <= timer - 5'd1;
                        if (timer == 5'd1)
                            state <= Z_DECIDE;
                    end

                    // Count the reading and strobe again until one answer has its votes.
                    // Then bisect between the code ends, keeping the lowest code whose
                    // answer differs from the answer at code 0.
                    Z_DECIDE: begin
                        ones_next  = ones + {2'b00, cmp_sync};
                        zeros_next = zeros + {2'b00, !cmp_sync};
                        vote       = (ones_next == VOTES);
                        minority   = vote ? zeros_next[1:0] : ones_next[1:0];
                        low_next   = low;
                        high_next  = high;
                        finished   = 1'b0;
                        pick       = code;

                        if (ones_next != VOTES && zeros_next != VOTES) begin
                            ones   <= ones_next;
                            zeros  <= zeros_next;
                            zq_clk <= 1'b1;
                            timer  <= 5'd2;
                            state  <= Z_STROBE;
                        end else begin
                            ones  <= '0;
                            zeros <= '0;

                            if (step == 4'd0) begin
                                cmp_at_low   <= vote;
                                minority_low <= minority;
                                low_next  = '0;
                                high_next = top_code(leg);
                                pick      = top_code(leg);
                            end else if (step == 4'd1 && vote == cmp_at_low) begin
                                fail  <= leg + 2'd1;
                                done  <= 1'b1;
                                state <= Z_IDLE;
                            end else begin
                                if (step == 4'd1) begin
                                    minority_high <= minority;
                                end else if (vote == cmp_at_low) begin
                                    low_next     = code;
                                    minority_low <= minority;
                                end else begin
                                    high_next     = code;
                                    minority_high <= minority;
                                end
                                if (high_next - low_next == 7'd1) begin
                                    finished = 1'b1;
                                    pick     = high_next;
                                end else begin
                                    pick = 7'(({1'b0, low_next} + {1'b0, high_next}) >> 1);
                                end
                            end

                            // The comparator is trimmed to whichever of the two codes around
                            // its trip point drew more dissenting readings, which is the one
                            // nearer the trip point, so the residual stays within LSB/2.
                            if (finished && leg == 2'd0) begin
                                if (high_next == code ? minority_low > minority
                                                      : minority > minority_high)
                                    pick = low_next;
                            end

                            low  <= low_next;
                            high <= high_next;

                            if (!(step == 4'd1 && vote == cmp_at_low)) begin
                                step  <= step + 4'd1;
                                code  <= pick;
                                timer <= SETTLE[4:0];
                                state <= Z_SETTLE;
                                case (leg)
                                    2'd0:    zq_trim <= pick;
                                    2'd1:    zn_code <= pick[5:0];
                                    default: zp_code <= pick[5:0];
                                endcase

                                // next leg starts at code 0
                                if (finished) begin
                                    step <= '0;
                                    code <= '0;
                                    leg  <= leg + 2'd1;
                                    case (leg)
                                        2'd0: begin
                                            zq_null <= 1'b0;
                                            zn_code <= '0;
                                        end
                                        2'd1: begin
                                            zq_sel_pu <= 1'b1;
                                            zp_code   <= '0;
                                        end
                                        default: begin
                                            zq_sel_pu <= 1'b0;
                                            done      <= 1'b1;
                                            state     <= Z_IDLE;
                                        end
                                    endcase
                                end
                            end
                        end
                    end

                    default: state <= Z_IDLE;
                endcase
            end
        end
    end

endmodule
