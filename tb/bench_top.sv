// Self-checking bench around the slice model
`timescale 1ps/1fs
module bench_top;

  import model_pkg::*;

  localparam int CTRL = 8'h00, STATUS = 8'h01, TRAIN_TIME = 8'h02, ZQ_OVR = 8'h04, WINDOW = 8'h06;
  localparam int LANE_SEL = 8'h07, LANE_OVR = 8'h12, THR_OVR = 8'h13, COUNT = 8'h15, SLIP = 8'h16;
  localparam int TX_PRBS = 1;
  // the lane window follows LANE_SEL only once the ring and the count chain have turned to it
  localparam int WINDOW_WAIT = 16;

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

  // reset is released at a time that no core edge shares, whatever the shift below
  localparam real RELEASE_PS = 32777.0;

  logic [31:0] ctrl_value = 0;
  real core_shift_ps = 0.0;
  bit shift_now = 0;
  real limit_us = 400.0;

  dq_slice u_slice (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bench_select, .bench_word, .rx_word, .rx_valid, .status);

  eye_scan u_eye ();

  // Run the core clock, and stretch one low phase by core_shift_ps when asked, which shifts
  // the core clock against every lane clock
  initial begin
    void'($value$plusargs("core_shift_ps=%f", core_shift_ps));
    #20.0;
    forever begin
      #1000 clk = ~clk;
      if (shift_now && !clk) begin
        #(core_shift_ps);
        shift_now = 0;
      end
    end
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

  // Print lane 0's counts at every visit of the update datapath when asked with +trace: per slicer,
  // the errors or the ones among the decisions that lane 0 counted for its last measurement,
  // tallied here from the bits its checker counted. Every ones count shows as op 0.
  int tally [4] = '{0, 0, 0, 0};
  always @(posedge u_slice.u_ctrl.g_lane[0].u_lane.word_clock)
    if ($test$plusargs("trace")) begin
      if (u_slice.u_ctrl.g_lane[0].u_lane.starting)
        tally = '{0, 0, 0, 0};
      if (u_slice.u_ctrl.g_lane[0].u_lane.counting)
        for (int s = 0; s < 4; s++) begin
          automatic int c = s ^ (u_slice.u_ctrl.g_lane[0].u_lane.slip_symbols[0] ? 2 : 0);
          if (!u_slice.u_ctrl.g_lane[0].u_lane.chk_ones || u_slice.u_ctrl.g_lane[0].u_lane.on[s])
            tally[s] += int'(u_slice.u_ctrl.g_lane[0].u_lane.in_class[c]);
        end
    end

  always @(posedge clk)
    if ($test$plusargs("trace") && u_slice.u_ctrl.u_core.u_train.visit && u_slice.u_ctrl.u_core.u_train.lane == 0
        && u_slice.u_ctrl.u_core.u_train.step != 0)
      $display("bench: %t counts op %0d lane 0 %0d %0d %0d %0d delay %0d boost %0d thresholds %0d %0d %0d %0d",
               $realtime, u_slice.u_ctrl.g_lane[0].u_lane.chk_ones ? 0 : int'(u_slice.u_ctrl.g_lane[0].u_lane.op),
               tally[0], tally[1], tally[2], tally[3],
               gray_to_binary(u_slice.delay_code[5:0]), u_slice.boost_code[2:0], u_slice.thr_code[6:0],
               u_slice.thr_code[13:7], u_slice.thr_code[20:14], u_slice.thr_code[27:21]);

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
        write_reg(LANE_SEL, 32'(lane));
        cycles(WINDOW_WAIT);
        write_reg(LANE_OVR, {21'd0, 3'(boost), 2'd0, 6'(delay)});
        write_reg(THR_OVR, {1'b0, 7'(lo), 1'b0, 7'(uo), 1'b0, 7'(le), 1'b0, 7'(ue)});
      end
      else if (line.len() > 1) $fatal(1, "bench: code file %s has a garbled line: %s", path, line);
    end
    $fclose(fd);
    // The delay walks one LSB every 4 cycles to its override
    set_ctrl((ctrl_value & ~32'h70) | 32'h0C | (TX_PRBS << 4));
    cycles(4 * 64 + 32);
  endtask

  // Clear RX_OVR and start a training in the same write, so the delay walks from its
  // override to the training's own code while the first count waits for it
  task automatic leave_override();
    $display("figure delay_override_lane0 %0d", gray_to_binary(u_slice.delay_code[5:0]));
    ctrl_value = ctrl_value & ~32'h8;
    train();
  endtask

  // Time from a word boundary of a lane to the next core edge, averaged over 16 words
  realtime lane_word_edge [LANES];

  for (genvar l = 0; l < LANES; l++) begin : g_watch
    always @(posedge u_slice.rx_clk2g[l]) begin
      #1;
      if (u_slice.u_ctrl.g_lane[l].u_lane.phase == 2'd0) lane_word_edge[l] = $realtime - 1.0;
    end
  end

  task automatic lane_core_phase(int lane, output real phase);
    real total = 0.0;
    for (int n = 0; n < 16; n++) begin
      @(posedge clk);
      total += $realtime - lane_word_edge[lane];
    end
    phase = total / 16.0;
  endtask

  task automatic shift_core_clock();
    real phase;
    lane_core_phase(0, phase);
    $display("model: lane 0 to core %.0f ps before the shift", phase);
    shift_now = 1;
    wait (!shift_now);
    cycles(8);
  endtask

  // The phases that matter are those after the word alignment, which moves word boundaries
  task automatic report_phases();
    real phase, lowest = 1.0e9, highest = -1.0e9;
    for (int l = 0; l < LANES; l++) begin
      lane_core_phase(l, phase);
      if (l == 0) $display("figure lane_core_phase_ps %.1f", phase);
      lowest = phase < lowest ? phase : lowest;
      highest = phase > highest ? phase : highest;
    end
    $display("figure lane_core_phase_min_ps %.1f", lowest);
    $display("figure lane_core_phase_max_ps %.1f", highest);
  endtask

  // Write the registers that a case sets: +reg_ADDR=VALUE with a hex address
  task automatic case_registers();
    for (int address = 0; address < 256; address++) begin
      int data;
      if ($value$plusargs($sformatf("reg_%02x=%%d", address), data)) begin
        $display("model: register 0x%02x set to %0d", address, data);
        write_reg(address, 32'(data));
      end
    end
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
    write_reg(WINDOW, {12'd0, 4'hF, 8'(window), 8'd20});
    for (int i = 0; i < count; i++) begin
      write_reg(CTRL, ctrl_value | 32'h2);
      wait_final(4000, value, spent);
      if (value[7:0] != 8'h11) begin
        lost++;
        $display("model: MEASURE %0d ended with status 0x%02x", i, value[7:0]);
        continue;
      end
      for (int l = 0; l < LANES; l++) begin
        write_reg(LANE_SEL, 32'(l));
        cycles(WINDOW_WAIT);
        read_reg(COUNT, value);
        errors += value[13:0];
      end
    end
    $display("figure measure_errors %0d", errors);
    $display("figure measure_lost %0d", lost);
    $display("figure measure_words %0d", (count - lost) * window);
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

  // Slow one lane's clock a little every word, after training, until SLIP names a lane or
  // the drift reaches its limit. The middle symbol is sent meanwhile, since a lane that
  // slips delivers words of other cycles, which the model would stop on.
  task automatic buffer_slip(real limit_ps);
    logic [31:0] value;
    int lane = -1;
    void'($value$plusargs("drift_lane=%d", lane));
    if (lane < 0 || lane >= LANES) $fatal(1, "bench: +buffer_slip needs +drift_lane=<lane>");
    set_ctrl(ctrl_value & ~32'h70);
    cycles(64);
    read_reg(SLIP, value);
    $display("figure slip_before 0x%04x", value[15:0]);
    drifting = 1;
    do begin
      cycles(8);
      read_reg(SLIP, value);
    end while (value[15:0] == 16'h0 && clock_drift_ps[lane] < limit_ps);
    $display("figure slip_lanes 0x%04x", value[15:0]);
    $display("figure slip_drift_ps %.1f", clock_drift_ps[lane]);
    $display("model: SLIP read 0x%04x after %.1f ps of drift on lane %0d", value[15:0], clock_drift_ps[lane], lane);
    // the flag is sticky and no other lane may follow while the drift goes on
    cycles(256);
    read_reg(SLIP, value);
    $display("figure slip_lanes_later 0x%04x", value[15:0]);
    drifting = 0;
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
    #(RELEASE_PS) rst_n = 1;
    cycles(16);
    if ($test$plusargs("core_shift_ps=")) shift_core_clock();
    case_registers();

    if ($test$plusargs("stop_after_zq")) zq_only();
    else if ($test$plusargs("train")) train();
    if ($test$plusargs("marker_fault_lane=")) $display("figure markers_corrupted %0d", u_slice.faults_made);
    if ($value$plusargs("codes=%s", path)) override(path);
    if ($test$plusargs("align")) train();
    if ($test$plusargs("core_shift_ps=")) report_phases();
    if ($test$plusargs("leave_override")) leave_override();
    if ($test$plusargs("train") || $test$plusargs("codes=")) report_codes();
    if ($value$plusargs("delay_jump_lane=%d", number)) delay_jump(number);
    if ($value$plusargs("buffer_slip=%d", number)) buffer_slip(real'(number));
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
    // Margins and centred codes of further lanes, prefixed with the lane: +eye_lanes=5,10
    if ($value$plusargs("eye_lanes=%s", path)) begin
      int start = 0;
      for (int i = 0; i <= path.len(); i++)
        if (i == path.len() || path.getc(i) == ",") begin
          automatic int lane = path.substr(start, i - 1).atoi();
          int thresholds [4];
          for (int s = 0; s < 4; s++) thresholds[s] = int'(u_slice.thr_code[28*lane + 7*s +: 7]);
          u_eye.report(lane, int'(u_slice.zp_code), int'(u_slice.zn_code),
                       int'(gray_to_binary(u_slice.delay_code[6*lane +: 6])), int'(u_slice.boost_code[3*lane +: 3]),
                       thresholds, $sformatf("lane%0d_", lane), 1);
          start = i + 1;
        end
    end
    $display("figure finished 1");
    $finish;
  end

endmodule
