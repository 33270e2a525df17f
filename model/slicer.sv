// Clocked slicer with offset and decision check
module slicer #(
  parameter string NAME = "ue",
  parameter int INDEX = 0
) (
  input  int         lane,
  input  logic       clk,
  input  real        in [4],
  input  int         expected [4],
  input  real        threshold,
  output logic [3:0] q,
  output real        aperture
);

  import model_pkg::*;

  localparam bit UPPER = (INDEX % 2) == 0;

  real offset;

  // A bench can move one slicer with +shift_<slicer>_lane<n>=volts
  initial begin
    automatic real shift = 0.0;
    #1;
    offset = scalar({"slicer_offset_", NAME});
    aperture = scalar("slicer_aperture");
    if ($value$plusargs($sformatf("shift_%s_lane%0d=%%f", NAME, lane), shift)) begin
      offset += shift;
      $display("model: lane %0d slicer %s shifted by %g V", lane, NAME, shift);
    end
  end

  always @(posedge clk)
    for (int j = 0; j < 4; j++) begin
      automatic bit decision = in[j] > threshold + offset;
      automatic bit wanted = UPPER ? expected[j] > 0 : expected[j] >= 0;
      q[j] <= decision;
      if (checking) begin
        decisions[lane][INDEX]++;
        if (decision != wanted) decision_errors[lane][INDEX]++;
      end
    end

endmodule
