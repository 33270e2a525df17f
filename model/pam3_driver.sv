// PAM3 driver steady levels and symbol launch
module pam3_driver (
  input  logic        clk,
  input  logic [63:0] word,
  input  logic [5:0]  zp_code,
  input  logic [5:0]  zn_code,
  input  real         term_ohm,
  output real         level [32],
  output int          symbol [32],
  output real         middle,
  output longint      first_symbol
);

  import model_pkg::*;

  logic [11:0] last_codes = 12'hfff;
  real high, centre, low;

  initial begin
    middle = 0.0;
    first_symbol = -1;
    foreach (level[i]) begin
      level[i] = 0.0;
      symbol[i] = 0;
    end
  end

  // Launch each word two core cycles after it is captured
  always @(posedge clk) begin
    if ({zp_code, zn_code} != last_codes) begin
      driver_levels(int'(zp_code), int'(zn_code), term_ohm, high, centre, low);
      last_codes = {zp_code, zn_code};
    end
    for (int i = 0; i < 32; i++) begin
      automatic int s = symbol_of(word[2*i +: 2]);
      symbol[i] <= s;
      level[i] <= ((s > 0 ? high : s < 0 ? low : centre) - centre) / pulse_dc_gain;
    end
    middle <= centre;
    first_symbol <= 32 * (longint'($floor($realtime / 2000.0)) + 2);
  end

endmodule
