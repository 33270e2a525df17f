// Asynchronous FIFO, Gray pointers

module async_fifo #(
    parameter int WIDTH = 64,
    parameter int DEPTH_LOG2 = 2
) (
    input  logic             wr_clk,
    input  logic             wr_rst_n,
    input  logic             wr_en,
    input  logic [WIDTH-1:0] wr_data,
    output logic             wr_full,

    input  logic             rd_clk,
    input  logic             rd_rst_n,
    input  logic             rd_en,
    output logic [WIDTH-1:0] rd_data,
    output logic             rd_empty
);

    localparam int DEPTH = 1 << DEPTH_LOG2;
    localparam int P = DEPTH_LOG2 + 1;

    logic [WIDTH-1:0] mem [DEPTH];

    logic [P-1:0] wr_bin, wr_gray, rd_bin, rd_gray;
    logic [P-1:0] wr_gray_at_rd, rd_gray_at_wr;
    logic [P-1:0] wr_bin_next, rd_bin_next;

    function automatic logic [P-1:0] to_gray(input logic [P-1:0] b);
        return b ^ (b >> 1);
    endfunction

    // write side
    assign wr_bin_next = wr_bin + 1'b1;
    assign wr_full = (wr_gray == {~rd_gray_at_wr[P-1:P-2], rd_gray_at_wr[P-3:0]});

    always_ff @(posedge wr_clk or negedge wr_rst_n) begin
        if (!wr_rst_n) begin
            wr_bin  <= '0;
            wr_gray <= '0;
        end else if (wr_en && !wr_full) begin
            wr_bin  <= wr_bin_next;
            wr_gray <= to_gray(wr_bin_next);
        end
    end

    // Storage has no reset: an entry is read only after it was written.
    always_ff @(posedge wr_clk) begin
        if (wr_en && !wr_full)
            mem[wr_bin[P-2:0]] <= wr_data;
    end

    sync_bits #(.WIDTH(P)) u_rd_to_wr (
        .clk(wr_clk), .rst_n(wr_rst_n), .d(rd_gray), .q(rd_gray_at_wr)
    );

    // read side
    assign rd_bin_next = rd_bin + 1'b1;
    assign rd_empty = (rd_gray == wr_gray_at_rd);
    assign rd_data = mem[rd_bin[P-2:0]];

    always_ff @(posedge rd_clk or negedge rd_rst_n) begin
        if (!rd_rst_n) begin
            rd_bin  <= '0;
            rd_gray <= '0;
        end else if (rd_en && !rd_empty) begin
            rd_bin  <= rd_bin_next;
            rd_gray <= to_gray(rd_bin_next);
        end
    end

    sync_bits #(.WIDTH(P)) u_wr_to_rd (
        .clk(rd_clk), .rst_n(rd_rst_n), .d(wr_gray), .q(wr_gray_at_rd)
    );

endmodule
