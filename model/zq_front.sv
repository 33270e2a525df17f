// ZQ replica legs and trimmed comparator
module zq_front (
  input  logic       clk,
  input  logic [5:0] zp_code,
  input  logic [5:0] zn_code,
  input  logic       sel_pu,
  input  logic       null_inputs,
  input  logic [6:0] trim,
  output logic       cmp
);

  import model_pkg::*;

  real_array pullup_ohm;
  real_array pulldown_ohm;
  real_array trim_levels;
  real vdd, reference, offset, noise;
  longint unsigned state;

  initial begin
    cmp = 0;
    #1;
    vdd = scalar("vdd");
    pullup_ohm = vector("driver_pullup_ohm", 64);
    pulldown_ohm = vector("driver_pulldown_ohm", 64);
    reference = scalar("zq_ref_ohm");
    offset = scalar("zq_offset");
    trim_levels = vector("zq_trim_dac", 128);
    noise = scalar("noise_rms");
    state = seed_of("zq_comparator_noise");
  end

  // Each replica is one of the driver's eight legs
  always @(posedge clk) begin
    automatic real leg_up = 8.0 * pullup_ohm[zp_code];
    automatic real leg_down = 8.0 * pulldown_ohm[zn_code];
    real difference;
    if (out_of_reset)
      assert (!$isunknown({zp_code, zn_code, sel_pu, null_inputs, trim}))
      else $error("zq_front: unknown control input");
    if (null_inputs) difference = 0.0;
    else if (!sel_pu) difference = vdd * leg_down / (leg_down + reference) - vdd / 2.0;
    else difference = vdd / 2.0 - vdd * leg_down / (leg_up + leg_down);

    // The trim DAC sets the comparator's threshold, as the lane DACs do for the slicers
    cmp <= difference + noise * gaussian(state) > trim_levels[trim] + offset;
  end

endmodule
