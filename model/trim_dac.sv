// Slicer threshold DAC
module trim_dac #(
  parameter string NAME = "ue"
) (
  input  int         lane,
  input  logic       clk,
  input  logic [6:0] code,
  output real        threshold
);

  import model_pkg::*;

  real_array levels;

  initial begin
    #1;
    levels = vector({"dac_", NAME}, 128);
  end

  always @(posedge clk) begin
    if (out_of_reset)
      assert (!$isunknown(code)) else $error("lane %0d: %s threshold code unknown", lane, NAME);
    threshold <= levels[code];
  end

endmodule
