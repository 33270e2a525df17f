// Demultiplexer to the 2 GHz lane clock
module demux_1to4 (
  input  logic       clk,
  input  logic [3:0] d,
  output logic [3:0] q
);

  always @(posedge clk) q <= d;

endmodule
