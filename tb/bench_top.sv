// Self-checking bench around the slice model
`timescale 1ps/1fs
module bench_top;

  import model_pkg::*;

  localparam int CTRL = 8'h00, STATUS = 8'h01, TRAIN_TIME = 8'h02, ZQ_OVR = 8'h04, WINDOW = 8'h06;
  localparam int LANE_OVR = 8'h40, THR_OVR = 8'h50, COUNT = 8'h80;
  localparam int TX_PRBS = 1;

  logic clk = 0;
  logic rst_n = 0;
  logic [7:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0;
  logic reg_we = 0;
  logic [31:0] reg_rdata;
  logic bench_select = 0;
  logic [1023:0] bench_word = '0;
  logic [1023:0] rx_word;
  logic rx_valid;
  logic [7:0] status;

  logic [31:0] ctrl_value = 0;
  real core_phase_ps = 0.0;
  real limit_us = 400.0;

  dq_slice u_slice (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bench_select, .bench_word, .rx_word, .rx_valid, .status);

  eye_scan u_eye ();

  // Run the core clock at the phase the case asks for
  initial begin
    void'($value$plusargs("core_phase_ps=%f", core_phase_ps));
    #(20.0 + core_phase_ps);
    forever #1000 clk = ~clk;
  end

  // Stop a run that outlives its limit
  initial begin
    void'($value$plusargs("limit_us=%f", limit_us));
    #(limit_us * 1.0e6);
    $display("figure timeout 1");
    $finish;
  end

  // Print lane 0's codes at every status change when asked with +trace
  logic [7:0] last_status = 0;
  always @(posedge clk)
    if ($test$plusargs("trace") && status != last_status) begin
      last_status <= status;
      $display("bench: %t status 0x%02x lane 0 delay %0d boost %0d thresholds %0d %0d %0d %0d", $realtime,
               status, gray_to_binary(u_slice.delay_code[5:0]), u_slice.boost_code[2:0],
               u_slice.thr_code[6:0], u_slice.thr_code[13:7], u_slice.thr_code[20:14], u_slice.thr_code[27:21]);
    end

  // Print lane 0's error or ones counts at the end of every measurement when asked with +trace
  logic last_acked = 1;
  always @(posedge clk)
    if ($test$plusargs("trace")) begin
      last_acked <= u_slice.u_ctrl.u_train.all_acked;
      if (u_slice.u_ctrl.u_train.all_acked && !last_acked)
        $display("bench: %t counts op %0d lane 0 %0d %0d %0d %0d delay %0d boost %0d thresholds %0d %0d %0d %0d",
                 $realtime, u_slice.u_ctrl.lane_op,
                 u_slice.u_ctrl.lane_counts[11:0], u_slice.u_ctrl.lane_counts[23:12],
                 u_slice.u_ctrl.lane_counts[35:24], u_slice.u_ctrl.lane_counts[47:36],
                 gray_to_binary(u_slice.delay_code[5:0]), u_slice.boost_code[2:0], u_slice.thr_code[6:0],
                 u_slice.thr_code[13:7], u_slice.thr_code[20:14], u_slice.thr_code[27:21]);
    end

  task automatic write_reg(int address, logic [31:0] data);
    @(negedge clk);
    reg_addr = 8'(address);
    reg_wdata = data;
    reg_we = 1;
    @(negedge clk);
    reg_we = 0;
  endtask

  task automatic read_reg(int address, output logic [31:0] data);
    @(negedge clk);
    reg_addr = 8'(address);
    @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic set_ctrl(logic [31:0] value);
    ctrl_value = value;
    write_reg(CTRL, value);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // Wait for a final status, polling every 8 cycles
  task automatic wait_final(int limit_cycles, output logic [31:0] final_status, output int spent);
    spent = 0;
    do begin
      cycles(8);
      spent += 10;
      read_reg(STATUS, final_status);
    end while ((final_status[8] || (final_status[7:0] >= 8'h01 && final_status[7:0] <= 8'h07))
               && spent < limit_cycles);
  endtask

  // Train from START and report the outcome and codes
  task automatic train();
    logic [31:0] final_status, train_cycles;
    int spent;
    realtime started;
    set_ctrl(ctrl_value & ~32'h3);
    write_reg(CTRL, ctrl_value | 32'h1);
    started = $realtime;
    wait_final(200000, final_status, spent);
    $display("figure train_us %.3f", ($realtime - started) * 1.0e-6);
    read_reg(TRAIN_TIME, train_cycles);
    $display("figure train_time_reg_us %.3f", train_cycles[19:0] * 2.0e-3);
    $display("figure status 0x%02x", final_status[7:0]);
    $display("figure status_lanes 0x%04x", final_status[31:16]);
    $display("figure fifo_overflow %0d", final_status[11]);
    $display("model: training ended with status 0x%02x after %.2f us", final_status[7:0],
             ($realtime - started) * 1.0e-6);
  endtask

  // Start training and stop once the ZQ state has ended
  task automatic zq_only();
    logic [31:0] value;
    realtime started;
    write_reg(CTRL, ctrl_value | 32'h1);
    started = $realtime;
    do begin
      cycles(4);
      read_reg(STATUS, value);
    end while (value[7:0] == 8'h01 || value[7:0] == 8'h00);
    $display("figure zq_us %.3f", ($realtime - started) * 1.0e-6);
    $display("figure zq_status 0x%02x", value[7:0]);
    $display("figure zp %0d", u_slice.zp_code);
    $display("figure zn %0d", u_slice.zn_code);
    $display("figure zq_trim %0d", u_slice.zq_trim);
  endtask

  task automatic report_codes();
    $display("figure zp %0d", u_slice.zp_code);
    $display("figure zn %0d", u_slice.zn_code);
    $display("figure zq_trim %0d", u_slice.zq_trim);
    for (int l = 0; l < LANES; l++) begin
      $display("figure lane%0d_delay %0d", l, gray_to_binary(u_slice.delay_code[6*l +: 6]));
      $display("figure lane%0d_boost %0d", l, u_slice.boost_code[3*l +: 3]);
      $display("figure lane%0d_ue %0d", l, u_slice.thr_code[28*l +: 7]);
      $display("figure lane%0d_le %0d", l, u_slice.thr_code[28*l + 7 +: 7]);
      $display("figure lane%0d_uo %0d", l, u_slice.thr_code[28*l + 14 +: 7]);
      $display("figure lane%0d_lo %0d", l, u_slice.thr_code[28*l + 21 +: 7]);
    end
  endtask

  // Drive codes from a file through the override registers
  task automatic override(string path);
    int fd = $fopen(path, "r");
    string line;
    if (fd == 0) $fatal(1, "bench: cannot open code file %s", path);
    while ($fgets(line, fd) > 0) begin
      int lane, delay, boost, ue, le, uo, lo, zp, zn, trim;
      if ($sscanf(line, "zq %d %d %d", zp, zn, trim) == 3)
        write_reg(ZQ_OVR, {9'd0, 7'(trim), 2'd0, 6'(zp), 2'd0, 6'(zn)});
      else if ($sscanf(line, "lane %d %d %d %d %d %d %d", lane, delay, boost, ue, le, uo, lo) == 7) begin
        write_reg(LANE_OVR + lane, {21'd0, 3'(boost), 2'd0, 6'(delay)});
        write_reg(THR_OVR + lane, {1'b0, 7'(lo), 1'b0, 7'(uo), 1'b0, 7'(le), 1'b0, 7'(ue)});
      end
      else if (line.len() > 1) $fatal(1, "bench: code file %s has a garbled line: %s", path, line);
    end
    $fclose(fd);
    // The delay walks one LSB every 4 cycles to its override
    set_ctrl((ctrl_value & ~32'h70) | 32'h0C | (TX_PRBS << 4));
    cycles(4 * 64 + 32);
  endtask

  // Count the model's own decision errors on every lane over a window of words
  task automatic check_window(int words);
    int trained = 0;
    set_ctrl((ctrl_value & ~32'h70) | (TX_PRBS << 4));
    cycles(64);
    for (int l = 0; l < LANES; l++)
      for (int s = 0; s < 4; s++) begin
        decisions[l][s] = 0;
        decision_errors[l][s] = 0;
      end
    checking = 1;
    cycles(words);
    checking = 0;
    for (int l = 0; l < LANES; l++) begin
      longint errors = 0, count = 0;
      for (int s = 0; s < 4; s++) begin
        errors += decision_errors[l][s];
        count += decisions[l][s];
      end
      $display("figure lane%0d_errors %0d", l, errors);
      $display("figure lane%0d_decisions %0d", l, count);
      if (errors == 0 && count > 0) trained++;
    end
    $display("figure check_words %0d", words);
    $display("figure lanes_trained %0d", trained);
  endtask

  // Run MEASURE over and over and add up the logic's own counts
  task automatic measures(int count, int window);
    longint errors = 0;
    int lost = 0;
    logic [31:0] value;
    int spent;
    write_reg(WINDOW, {16'd0, 8'h50, 8'(window)});
    for (int i = 0; i < count; i++) begin
      write_reg(CTRL, ctrl_value | 32'h2);
      wait_final(4000, value, spent);
      if (value[7:0] != 8'h11) begin
        lost++;
        $display("model: MEASURE %0d ended with status 0x%02x", i, value[7:0]);
        continue;
      end
      for (int a = 0; a < 4 * LANES; a++) begin
        read_reg(COUNT + a, value);
        errors += value[11:0];
      end
    end
    $display("figure measure_errors %0d", errors);
    $display("figure measure_lost %0d", lost);
    $display("figure measure_words %0d", count * window);
  endtask

  // Send the bench's own words and check rx_word against them
  logic [63:0] sent [256][LANES];
  int sent_count = 0;
  int words_checked = 0, words_misaligned = 0, words_unmatched = 0;
  bit watching = 0;

  function automatic logic [63:0] pattern_word(string kind, int lane, int index, ref longint unsigned state);
    logic [63:0] word;
    int block = index / 256;
    for (int i = 0; i < 32; i += 2) begin
      int first, second;
      random_pair(state, first, second);
      if (kind == "runs" && block % 4 != 3) begin
        first = ((block + lane) % 3) - 1;
        second = first;
      end
      word[2*i +: 4] = {pair_of(second), pair_of(first)};
    end
    return word;
  endfunction

  always @(posedge clk)
    if (watching && rx_valid) begin
      automatic int found = -1;
      for (int back = 1; back <= 128 && back <= sent_count && found < 0; back++)
        if (sent[(sent_count - back) % 256][0] == rx_word[63:0]) found = (sent_count - back) % 256;
      if (found < 0) words_unmatched++;
      else begin
        automatic bit aligned = 1;
        for (int l = 1; l < LANES; l++)
          if (sent[found][l] != rx_word[64*l +: 64]) aligned = 0;
        assert (aligned) else $display("bench: rx_word lanes misaligned at word %0d", words_checked);
        if (!aligned) words_misaligned++;
      end
      words_checked++;
    end

  task automatic bench_words(string kind, int count);
    longint unsigned generator [LANES];
    words_checked = 0;
    words_misaligned = 0;
    words_unmatched = 0;
    for (int l = 0; l < LANES; l++) generator[l] = seed_of($sformatf("bench_words_lane%0d", l));
    @(negedge clk);
    bench_select = 1;
    for (int i = 0; i < count + 64; i++) begin
      @(negedge clk);
      for (int l = 0; l < LANES; l++) begin
        logic [63:0] word = pattern_word(kind, l, i, generator[l]);
        bench_word[64*l +: 64] = word;
        sent[sent_count % 256][l] = word;
      end
      sent_count++;
      if (i == 63) watching = 1;
    end
    watching = 0;
    bench_select = 0;
    cycles(64);
    $display("figure %s_words_checked %0d", kind, words_checked);
    $display("figure %s_words_misaligned %0d", kind, words_misaligned);
    $display("figure %s_words_unmatched %0d", kind, words_unmatched);
  endtask

  // Move one lane's delay code by several LSBs in one update
  task automatic delay_jump(int lane);
    logic [95:0] codes = u_slice.delay_code;
    logic [5:0] binary = gray_to_binary(codes[6*lane +: 6]);
    codes[6*lane +: 6] = binary_to_gray(binary < 32 ? binary + 6'd5 : binary - 6'd5);
    $display("model: forcing lane %0d delay code from %0d to %0d", lane, binary, gray_to_binary(codes[6*lane +: 6]));
    force u_slice.delay_code = codes;
    cycles(8);
    release u_slice.delay_code;
    cycles(8);
  endtask

  initial begin
    string path, kind;
    int number;
    $timeformat(-6, 3, " us", 10);

    // Hold reset with every clock running
    cycles(16);
    rst_n = 1;
    cycles(16);

    if ($test$plusargs("stop_after_zq")) zq_only();
    else if ($test$plusargs("train")) train();
    if ($value$plusargs("codes=%s", path)) override(path);
    if ($test$plusargs("train") || $test$plusargs("codes=")) report_codes();
    if ($value$plusargs("delay_jump_lane=%d", number)) delay_jump(number);
    if ($value$plusargs("measures=%d", number)) begin
      automatic int window = 250;
      void'($value$plusargs("window=%d", window));
      measures(number, window);
    end
    if ($value$plusargs("check_words=%d", number)) check_window(number);
    if ($value$plusargs("bench_random=%d", number)) bench_words("random", number);
    if ($value$plusargs("bench_runs=%d", number)) bench_words("runs", number);
    if ($test$plusargs("eye")) begin
      int thresholds [4];
      for (int s = 0; s < 4; s++) thresholds[s] = int'(u_slice.thr_code[7*s +: 7]);
      u_eye.report(0, int'(u_slice.zp_code), int'(u_slice.zn_code),
                   int'(gray_to_binary(u_slice.delay_code[5:0])), int'(u_slice.boost_code[2:0]), thresholds);
    end
    $display("figure finished 1");
    $finish;
  end

endmodule
