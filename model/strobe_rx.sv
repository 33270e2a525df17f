// Strobe receiver edges with jitter
module strobe_rx (
  input  int         lane,
  input  logic clk,
  input  real  phase_ps,
  output real  rise [4],
  output real  fall [4]
);

  import model_pkg::*;

  real jitter;
  longint unsigned state;

  initial begin
    #1;
    jitter = scalar("jitter_rms");
    state = seed_of($sformatf("strobe_jitter_lane%0d", lane));
  end

  // Edges of the cycle that lies sample_lag cycles back, counted on the lane's own clock
  always @(posedge clk) begin
    automatic longint cycle = longint'($floor(($realtime - phase_ps - clock_drift_ps[lane]) / 500.0));
    for (int j = 0; j < 4; j++) begin
      automatic real launch = real'(4 * (cycle - sample_lag) + j) * 2.0 * ui;
      rise[j] <= launch + jitter * gaussian(state);
      fall[j] <= launch + ui + jitter * gaussian(state);
    end
  end

endmodule
