// One receive lane of the slice
module lane_model (
  input  int           lane,
  input  logic         word_clk,
  input  real          phase_ps,
  input  real          victim_level [32],
  input  int           victim_symbol [32],
  input  real          aggressor_a_level [32],
  input  real          aggressor_b_level [32],
  input  longint       first_symbol,
  input  real          middle,
  input  logic [5:0]   delay_code,
  input  logic [2:0]   boost_code,
  input  logic [27:0]  thr_code,
  output logic         clk2g,
  output logic [15:0]  bits
);

  localparam string NAMES [4] = '{"ue", "le", "uo", "lo"};

  real rise [4], fall [4];
  real rise_delayed [4], fall_delayed [4];
  real ck [4], ckb [4];
  real sample_time [16];
  real amp_input [16], amp_out [16];
  int channel_expected [16], expected [16];
  logic [2:0] boost_used;
  real vbias;
  real threshold [4];
  real decision_delay [4];
  logic [3:0] decision [4];

  strobe_rx u_strobe_rx (.lane, .clk(clk2g), .phase_ps, .rise, .fall);

  delay_line u_delay_line (
    .lane, .clk(clk2g), .code(delay_code), .rise, .fall,
    .rise_out(rise_delayed), .fall_out(fall_delayed));

  clk_div u_clk_div (
    .lane, .phase_ps, .rise(rise_delayed), .fall(fall_delayed), .clk2g, .ck, .ckb);

  // Sample amp_out for each slicer at its own decision instant: ue and le on ck, uo and lo on ckb
  always_comb
    for (int s = 0; s < 4; s++)
      for (int j = 0; j < 4; j++)
        sample_time[4 * s + j] = (s < 2 ? ck[j] : ckb[j]) + decision_delay[s];

  channel u_channel (
    .lane, .word_clk, .victim_level, .victim_symbol, .aggressor_a_level, .aggressor_b_level,
    .first_symbol, .middle, .clk(clk2g), .sample_time, .boost(boost_code),
    .amp_input, .expected(channel_expected), .boost_used);

  eq_amp u_eq_amp (
    .lane, .clk(clk2g), .amp_input, .expected_in(channel_expected), .boost(boost_used),
    .amp_out, .expected, .vbias);

  for (genvar s = 0; s < 4; s++) begin : g_slicer
    real slicer_in [4];
    int slicer_expected [4];
    logic [3:0] demux_out;

    always_comb
      for (int j = 0; j < 4; j++) begin
        slicer_in[j] = amp_out[4 * s + j];
        slicer_expected[j] = expected[4 * s + j];
      end

    trim_dac #(.NAME(NAMES[s])) u_trim_dac (
      .lane, .clk(clk2g), .code(thr_code[7*s +: 7]), .threshold(threshold[s]));

    slicer #(.NAME(NAMES[s]), .INDEX(s)) u_slicer (
      .lane, .clk(clk2g), .in(slicer_in), .expected(slicer_expected), .threshold(threshold[s]),
      .q(decision[s]), .decision_delay(decision_delay[s]));

    demux_1to4 u_demux (.clk(clk2g), .d(decision[s]), .q(demux_out));

    assign bits[4*s +: 4] = demux_out;
  end

endmodule
