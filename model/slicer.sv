// Clocked slicer with its in-situ trip points and decision check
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
  output real        decision_delay
);

  import model_pkg::*;

  localparam bit UPPER = (INDEX % 2) == 0;

  real shift = 0.0;
  real_array trip_at, trip_offset;

  // A bench can move one slicer with +shift_<slicer>_lane<n>=volts
  initial begin
    #1;
    decision_delay = scalar({"slicer_delay_", NAME});
    trip_at = vector({"slicer_threshold_", NAME});
    trip_offset = vector({"slicer_offset_", NAME}, trip_at.size());
    for (int i = 1; i < trip_at.size(); i++)
      if (trip_at[i] <= trip_at[i - 1]) $fatal(1, "model: slicer_threshold_%s does not rise at point %0d", NAME, i);
    if ($value$plusargs($sformatf("shift_%s_lane%0d=%%f", NAME, lane), shift))
      $display("model: lane %0d slicer %s shifted by %g V", lane, NAME, shift);
  end

  always @(posedge clk) begin
    automatic real trip = threshold + interpolate(trip_at, trip_offset, threshold) + shift;
    for (int j = 0; j < 4; j++) begin
      automatic bit decision = in[j] > trip;
      automatic bit wanted = UPPER ? expected[j] > 0 : expected[j] >= 0;
      q[j] <= decision;
      if (checking) begin
        decisions[lane][INDEX]++;
        if (decision != wanted) decision_errors[lane][INDEX]++;
      end
    end
  end

endmodule
