// Equalising amplifier DC transfer and slicer-input noise
module eq_amp (
  input  int         lane,
  input  logic       clk,
  input  real        amp_input [16],
  input  int         expected_in [16],
  input  logic [2:0] boost,
  output real        amp_out [16],
  output int         expected [16],
  output real        vbias
);

  import model_pkg::*;

  real_array dc_in;
  real_array dc_out [BOOSTS];
  real noise;
  longint unsigned state;

  initial begin
    #1;
    vbias = scalar("amp_vbias");
    dc_in = vector("amp_dc_in");
    for (int code = 0; code < BOOSTS; code++)
      dc_out[code] = vector($sformatf("amp_dc_out_c%0d", code), dc_in.size());
    for (int i = 1; i < dc_in.size(); i++)
      if (dc_in[i] <= dc_in[i - 1]) $fatal(1, "model: amp_dc_in does not rise at point %0d", i);
    noise = scalar("noise_rms");
    state = seed_of($sformatf("slicer_noise_lane%0d", lane));
  end

  always @(posedge clk)
    for (int j = 0; j < 16; j++) begin
      amp_out[j] <= interpolate(dc_in, dc_out[boost], amp_input[j]) + noise * gaussian(state);
      expected[j] <= expected_in[j];
    end

endmodule
