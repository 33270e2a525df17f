// Reset test of dq_ctrl
`timescale 1ps / 1ps

module reset_test;

    localparam int LANES = 16;
    localparam int RESET_CYCLES = 20;
    localparam int RUN_CYCLES = 400;
    localparam int STDERR = 32'h8000_0002;

    logic                clk = 1'b0;
    logic                rst_n;
    logic [7:0]          reg_addr;
    logic [31:0]         reg_wdata;
    logic                reg_we;
    logic [31:0]         reg_rdata;
    logic [LANES-1:0]    rx_clk2g = '0;
    logic [16*LANES-1:0] rx_bits;
    logic [6*LANES-1:0]  delay_code;
    logic [3*LANES-1:0]  boost_code;
    logic [28*LANES-1:0] thr_code;
    logic                zq_cmp;
    logic                zq_clk, zq_null, zq_sel_pu;
    logic [6:0]          zq_trim;
    logic [5:0]          zp_code, zn_code;
    logic [64*LANES-1:0] tx_word, rx_word;
    logic                rx_valid;
    logic [7:0]          status;

    dq_ctrl #(.LANES(LANES)) dut (.*);

    // core clock 500 MHz, lane clocks 2 GHz at spread phases
    always #1000 clk = ~clk;

    for (genvar l = 0; l < LANES; l++) begin : g_clk
        initial begin
            #(37 * l);
            forever #250 rx_clk2g[l] = ~rx_clk2g[l];
        end
    end

    // decisions that change every lane cycle
    logic [15:0] pattern = 16'hACE1;

    always @(posedge rx_clk2g[0])
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

    assign rx_bits = {LANES{pattern}};

    // all outputs in one vector
    localparam int OUT_BITS = 32 + 6*LANES + 3*LANES + 28*LANES + 3 + 7 + 6 + 6 + 64*LANES
                              + 64*LANES + 1 + 8;

    wire [OUT_BITS-1:0] outputs = {
        reg_rdata, delay_code, boost_code, thr_code, zq_clk, zq_null, zq_sel_pu, zq_trim,
        zp_code, zn_code, tx_word, rx_word, rx_valid, status
    };

    int unknown;
    logic [OUT_BITS-1:0] seen;

    initial begin
        rst_n     = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_we    = 1'b0;
        zq_cmp    = 1'b0;
        seen      = '0;

        $fdisplay(STDERR, "reset_test: reset held for %0d cycles", RESET_CYCLES);
        repeat (RESET_CYCLES) @(posedge clk);
        #300 rst_n = 1'b1;

        $fdisplay(STDERR, "reset_test: released, checking %0d outputs over %0d cycles",
                  OUT_BITS, RUN_CYCLES);
        repeat (8) @(posedge clk);

        // mark every output bit that is ever unknown after the release settles
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            for (int i = 0; i < OUT_BITS; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    seen[i] = 1'b1;
        end

        unknown = 0;
        for (int i = 0; i < OUT_BITS; i++)
            unknown += seen[i];
        $display("reset_x = %0d", unknown);
        $finish(0);
    end

endmodule
