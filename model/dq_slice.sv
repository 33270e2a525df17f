// Sixteen-lane slice model around the training logic
module dq_slice (
  input  logic           clk,
  input  logic           rst_n,
  input  logic [7:0]     reg_addr,
  input  logic [31:0]    reg_wdata,
  input  logic           reg_we,
  output logic [31:0]    reg_rdata,
  input  logic           bench_select,
  input  logic [1023:0]  bench_word,
  output logic [1023:0]  rx_word,
  output logic           rx_valid,
  output logic [7:0]     status
);

  import model_pkg::*;

  logic [15:0] rx_clk2g;
  logic [255:0] rx_bits;
  logic [95:0] delay_code;
  logic [47:0] boost_code;
  logic [447:0] thr_code;
  logic zq_cmp, zq_clk, zq_null, zq_sel_pu;
  logic [6:0] zq_trim;
  logic [5:0] zp_code, zn_code;
  logic [1023:0] tx_word;
  logic [1023:0] line_word;
  logic [63:0] edge_word [2];

  real term_ohm;
  real level [LANES + 2][32];
  int symbol [LANES + 2][32];
  real middle [LANES + 2];
  longint first_symbol [LANES + 2];
  real phase_ps [LANES];

  // Load the parameter file before any block reads it
  initial begin
    string path;
    automatic real phase_step = 37.0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=<file>");
    load(path);
    build_responses();
    set_sample_lag();
    void'($value$plusargs("lane_phase_step_ps=%f", phase_step));
    for (int l = 0; l < LANES; l++) phase_ps[l] = (real'(l) * phase_step) - 500.0 * $floor(real'(l) * phase_step / 500.0);
    $display("model: %s loaded, %0d response steps, sample lag %0d cycles", path, response_length, sample_lag);
  end

  dq_logic u_ctrl (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .rx_clk2g, .rx_bits, .delay_code, .boost_code, .thr_code,
    .zq_cmp, .zq_clk, .zq_null, .zq_sel_pu, .zq_trim, .zp_code, .zn_code,
    .tx_word, .rx_word, .rx_valid, .status);

  zq_front u_zq_front (
    .clk(zq_clk), .zp_code, .zn_code, .sel_pu(zq_sel_pu), .null_inputs(zq_null), .trim(zq_trim),
    .cmp(zq_cmp));

  rx_term u_rx_term (.resistance(term_ohm));

  // A bench can corrupt symbol 20 (-1 sent as 0) on one lane in the first +marker_faults markers
  // that end alignment, with +marker_fault_lane. Such a marker follows at least 8 middle words,
  // which tells it from the markers of the frame.
  localparam logic [63:0] MARKER_WORD = {32'h0000_0000, 32'h7FFF_FFFF};
  localparam logic [63:0] MIDDLE_WORD = {32{2'b01}};
  localparam int FAULT_SYMBOL = 20;
  int fault_lane = -1;
  int faults_wanted = 0;
  int faults_made = 0;
  int middle_run = 0;
  logic [1023:0] fault_mask;

  initial begin
    void'($value$plusargs("marker_fault_lane=%d", fault_lane));
    void'($value$plusargs("marker_faults=%d", faults_wanted));
    if (fault_lane >= 0)
      $display("model: symbol %0d of lane %0d corrupted in the first %0d markers after the frame", FAULT_SYMBOL,
               fault_lane, faults_wanted);
  end

  always_comb begin
    fault_mask = '0;
    if (fault_lane >= 0 && faults_made < faults_wanted && middle_run >= 8
        && tx_word[64*fault_lane +: 64] == MARKER_WORD)
      fault_mask[64*fault_lane + 2*FAULT_SYMBOL] = 1'b1;
  end

  always @(posedge clk)
    if (fault_lane >= 0) begin
      if (fault_mask != '0) begin
        faults_made <= faults_made + 1;
        $display("model: %t marker %0d corrupted on lane %0d", $realtime, faults_made + 1, fault_lane);
      end
      middle_run <= tx_word[64*fault_lane +: 64] == MIDDLE_WORD ? middle_run + 1 : 0;
    end

  // The far end sends the logic's training words unless the bench sends its own
  assign line_word = bench_select ? bench_word : tx_word ^ fault_mask;

  // Draw random words for the outer neighbours of lanes 0 and 15
  always @(posedge clk) begin
    static longint unsigned state_low = seed_of("aggressor_below_lane0");
    static longint unsigned state_high = seed_of("aggressor_above_lane15");
    for (int i = 0; i < 32; i += 2) begin
      int first, second;
      random_pair(state_low, first, second);
      edge_word[0][2*i +: 4] <= {pair_of(second), pair_of(first)};
      random_pair(state_high, first, second);
      edge_word[1][2*i +: 4] <= {pair_of(second), pair_of(first)};
    end
  end

  for (genvar d = 0; d < LANES + 2; d++) begin : g_driver
    logic [63:0] word;
    if (d == 0) assign word = edge_word[0];
    else if (d == LANES + 1) assign word = edge_word[1];
    else assign word = line_word[64*(d-1) +: 64];

    pam3_driver u_driver (
      .clk, .word, .zp_code, .zn_code, .term_ohm,
      .level(level[d]), .symbol(symbol[d]), .middle(middle[d]), .first_symbol(first_symbol[d]));
  end

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    lane_model u_lane (
      .lane(l), .word_clk(clk), .phase_ps(phase_ps[l]),
      .victim_level(level[l + 1]), .victim_symbol(symbol[l + 1]),
      .aggressor_a_level(level[l]), .aggressor_b_level(level[l + 2]),
      .first_symbol(first_symbol[l + 1]), .middle(middle[l + 1]),
      .delay_code(delay_code[6*l +: 6]), .boost_code(boost_code[3*l +: 3]),
      .thr_code(thr_code[28*l +: 28]),
      .clk2g(rx_clk2g[l]), .bits(rx_bits[16*l +: 16]));
  end

  // Keep the words sent on every lane for the alignment check
  localparam int SENT = 128;
  logic [1023:0] sent [SENT];
  int sent_count = 0;
  always @(posedge clk) begin
    sent[sent_count % SENT] <= line_word;
    sent_count <= sent_count + 1;
  end

  // A received set of words must come from one sent cycle on every lane
  function automatic int newest_match(int lane, logic [63:0] word);
    for (int back = 1; back <= SENT && back <= sent_count; back++)
      if (sent[(sent_count - back) % SENT][64*lane +: 64] == word) return (sent_count - back) % SENT;
    return -1;
  endfunction

  always @(posedge clk)
    if (out_of_reset && rx_valid) begin
      automatic int reference = newest_match(0, rx_word[63:0]);
      if (reference >= 0)
        for (int l = 1; l < LANES; l++)
          if (rx_word[64*l +: 64] != sent[reference][64*l +: 64] && newest_match(l, rx_word[64*l +: 64]) >= 0)
            assert (0) else $error("rx_word lane %0d holds a word of another cycle than lane 0", l);
    end

  // Check the logic's outputs from the second cycle after reset is released
  logic [1:0] released = '0;
  always @(posedge clk) begin
    released <= rst_n ? {released[0], 1'b1} : 2'b00;
    out_of_reset <= released[1];
  end

  always @(posedge clk)
    if (out_of_reset)
      assert (!$isunknown({reg_rdata, rx_word, rx_valid, status, delay_code, boost_code, thr_code,
                           zq_clk, zq_null, zq_sel_pu, zq_trim, zp_code, zn_code, tx_word}))
        else $error("logic output unknown after reset");

endmodule
