// Reset test of the logic
`timescale 1ps / 1ps

module reset_test;

    localparam int LANES = 16;
    localparam int RESET_CYCLES = 20;
    localparam int WAIT_LIMIT = 2000;
    // the lane window follows LANE_SEL only once the ring and the count chain have turned to it
    localparam int WINDOW_WAIT = 16;
    localparam int STDERR = 32'h8000_0002;

    localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, TRAIN_TIME = 8'h02, WINDOW = 8'h06;
    localparam logic [7:0] LANE_SEL = 8'h07, TO_COARSE = 8'h0A, LANE_CODE = 8'h10;
    localparam logic [7:0] LANE_THR = 8'h11, LANE_OVR = 8'h12, THR_OVR = 8'h13, ZERO_CODE = 8'h14;
    localparam logic [7:0] COUNT = 8'h15;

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

    dq_logic #(.LANES(LANES)) dut (.*);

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

    // Mark every output bit that is unknown or floating at any clock edge from the
    // first one after the release on.
    logic [OUT_BITS-1:0] seen = '0;
    logic                watching = 1'b0;

    always @(posedge clk or negedge clk)
        if (watching)
            for (int i = 0; i < OUT_BITS; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    seen[i] = 1'b1;

    task automatic write_reg(input logic [7:0] address, input logic [31:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [7:0] address, output logic [31:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
    endtask

    // wait until STATUS shows no busy state, and compare its code with the one expected
    int status_errors = 0;

    task automatic finish(input string what, input logic [7:0] expected);
        logic [31:0] value;
        int          spent;
        spent = 0;
        do begin
            read_reg(STATUS, value);
            spent += 2;
        end while (value[8] === 1'b1 && spent < WAIT_LIMIT);
        $fdisplay(STDERR, "reset_test: %s ended with status 0x%02x after %0d cycles", what, value[7:0],
                  spent);
        if (value[7:0] !== expected) begin
            status_errors++;
            $fdisplay(STDERR, "reset_test: %s should have ended with status 0x%02x", what, expected);
        end
    endtask

    int          unknown;
    logic [31:0] value;

    initial begin
        rst_n     = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_we    = 1'b0;
        zq_cmp    = 1'b0;

        $fdisplay(STDERR, "reset_test: reset held for %0d cycles", RESET_CYCLES);
        repeat (RESET_CYCLES) @(posedge clk);

        // release between core edges and watch from the next edge on
        #300 rst_n = 1'b1;
        @(posedge clk);
        watching = 1'b1;
        $fdisplay(STDERR, "reset_test: released, checking %0d outputs at every core edge", OUT_BITS);
        repeat (16) @(posedge clk);

        // read the lane window of two lanes before anything has run
        for (int l = 0; l < LANES; l += 15) begin
            write_reg(LANE_SEL, 32'(l));
            repeat (WINDOW_WAIT) @(posedge clk);
            read_reg(LANE_CODE, value);
            read_reg(LANE_THR, value);
            read_reg(LANE_OVR, value);
            read_reg(THR_OVR, value);
            read_reg(ZERO_CODE, value);
            read_reg(COUNT, value);
        end

        // a short training: ZQ skipped, short windows, the coarse sweep cut by its time-out
        write_reg(WINDOW, {12'd0, 4'hF, 8'd4, 8'd2});
        write_reg(TO_COARSE, 32'd150);
        write_reg(CTRL, 32'h0000_0015);
        finish("START", 8'h93);

        // a short MEASURE with the PRBS
        write_reg(CTRL, 32'h0000_0016);
        finish("MEASURE", 8'h11);
        read_reg(TRAIN_TIME, value);
        for (int l = 0; l < LANES; l += 5) begin
            write_reg(LANE_SEL, 32'(l));
            repeat (WINDOW_WAIT) @(posedge clk);
            read_reg(COUNT, value);
            read_reg(LANE_CODE, value);
            read_reg(ZERO_CODE, value);
        end

        // a START with the ZQ loop, which fails on the constant comparator
        write_reg(CTRL, 32'h0000_0001);
        finish("START with ZQ", 8'h81);
        repeat (16) @(posedge clk);

        unknown = 0;
        for (int i = 0; i < OUT_BITS; i++)
            unknown += seen[i];
        $display("reset_x = %0d", unknown);
        $display("status_errors = %0d", status_errors);
        $finish(0);
    end

endmodule
