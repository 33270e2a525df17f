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

  real_array pulldown_volts;
  real_array pullup_volts;
  real_array trim_levels;
  real null_volts, offset, noise;
  longint unsigned state;

  initial begin
    cmp = 0;
    #1;
    pulldown_volts = vector("zq_pulldown_v", 64);
    pullup_volts = vector("zq_pullup_v", 64 * 64);
    null_volts = scalar("zq_null_v");
    offset = scalar("zq_offset");
    trim_levels = vector("zq_trim_dac", 128);
    noise = scalar("noise_rms");
    state = seed_of("zq_comparator_noise");
  end

  // Comparator input less its reference, from zq_front settled at each code
  always @(posedge clk) begin
    real difference;
    if (out_of_reset)
      assert (!$isunknown({zp_code, zn_code, sel_pu, null_inputs, trim}))
      else $error("zq_front: unknown control input");
    if (null_inputs) difference = null_volts;
    else if (!sel_pu) difference = pulldown_volts[zn_code];
    else difference = pullup_volts[{zn_code, zp_code}];

    // The trim DAC sets the comparator's threshold, as the lane DACs do for the slicers
    cmp <= difference + noise * gaussian(state) > trim_levels[trim] + offset;
  end

endmodule
