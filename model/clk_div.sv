// Divider: lane clock and slicer clock edges
module clk_div (
  input  int         lane,
  input  real  phase_ps,
  input  real  rise [4],
  input  real  fall [4],
  output logic clk2g,
  output real  ck [4],
  output real  ckb [4]
);

  import model_pkg::*;

  real skew;
  real lead = 0.0;
  real gap_ns = 0.0, period_ns = 0.0, first_gap_ns = 0.0;
  int drift_lane = -1;
  real drift_per_word = 0.0;

  // A bench can make the odd slicers decide ahead of the even ones with +slicer_order=1, and
  // stop the strobe for gap_ns out of every period_ns from first_gap_ns on with
  // +strobe_gap_ns, +strobe_period_ns and +strobe_first_gap_ns, as a far end that reads slowly.
  // With +drift_lane and +drift_ps_per_word, one lane's clock runs slower than the core clock
  // from the moment the bench sets drifting; strobe_rx follows the same drift, so the lane
  // still takes every symbol and only its elastic buffer sees the slip.
  initial begin
    automatic int order = 0;
    clk2g = 0;
    #1;
    skew = scalar("ckb_skew");
    if ($value$plusargs("slicer_order=%d", order) && order != 0) lead = 2.0 * ui;
    void'($value$plusargs("strobe_gap_ns=%f", gap_ns));
    void'($value$plusargs("strobe_period_ns=%f", period_ns));
    void'($value$plusargs("strobe_first_gap_ns=%f", first_gap_ns));
    if (lane == 0 && lead > 0.0) $display("model: odd slicers decide one UI ahead of the even ones");
    if (lane == 0 && gap_ns > 0.0)
      $display("model: strobe stopped for %g ns of every %g ns from %g ns on", gap_ns, period_ns, first_gap_ns);
    void'($value$plusargs("drift_lane=%d", drift_lane));
    void'($value$plusargs("drift_ps_per_word=%f", drift_per_word));
    if (lane == drift_lane)
      $display("model: lane %0d clock slowed by %g ps a word once the bench starts the drift", lane, drift_per_word);
    #(phase_ps + 10.0);
    forever begin
      automatic real stretch = (drifting && lane == drift_lane) ? drift_per_word / 8.0 : 0.0;
      #(250.0 + stretch);
      clock_drift_ps[lane] += stretch;
      if (stopped($realtime)) clk2g = 0;
      else clk2g = ~clk2g;
    end
  end

  function automatic bit stopped(realtime now);
    real since = now * 1.0e-3 - first_gap_ns;
    if (gap_ns <= 0.0 || period_ns <= 0.0 || since < 0.0) return 0;
    return since - period_ns * $floor(since / period_ns) < gap_ns;
  endfunction

  always_comb
    for (int j = 0; j < 4; j++) begin
      ck[j] = rise[j];
      ckb[j] = fall[j] + skew - lead;
    end

endmodule
