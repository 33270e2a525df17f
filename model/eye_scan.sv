// Eye and margins of one lane at its slicers' sampling instants
module eye_scan;

  import model_pkg::*;

  localparam int SYMBOLS = 3072;
  localparam int SETTLE = 256;
  localparam string NAMES [4] = '{"ue", "le", "uo", "lo"};

  real pattern_victim [SYMBOLS];
  int pattern_symbol [SYMBOLS];
  real pattern_a [SYMBOLS];
  real pattern_b [SYMBOLS];
  int window_first = SETTLE;
  int window_last = SYMBOLS - 9;
  real_array dc_in;
  real_array dc_out;
  real pattern_middle;

  // Sum one response over a pattern at a position in steps after the first symbol
  function automatic real pattern_sum(int code, int which, real position);
    real total = 0.0;
    int whole = $rtoi($floor(position));
    real frac = position - real'(whole);
    int newest = whole >>> 6;
    int oldest = (whole - response_length + 2 + 63) >>> 6;
    if (oldest < 0) oldest = 0;
    if (newest > SYMBOLS - 1) newest = SYMBOLS - 1;
    for (int k = oldest; k <= newest; k++) begin
      int index = whole - 64 * k;
      real level, low, high;
      case (which)
        0: begin level = pattern_victim[k]; low = response_victim[code][index]; high = response_victim[code][index + 1]; end
        1: begin level = pattern_a[k]; low = response_fext_a[code][index]; high = response_fext_a[code][index + 1]; end
        default: begin level = pattern_b[k]; low = response_fext_b[code][index]; high = response_fext_b[code][index + 1]; end
      endcase
      total += level * (low + (high - low) * frac);
    end
    return total;
  endfunction

  // True for a line of signed decimal numbers only ($sscanf's %d also takes x and z)
  function automatic bit numeric(string line);
    for (int i = 0; i < line.len(); i++)
      if (!(line[i] inside {" ", "\t", "\r", "\n", "-", "+"} || (line[i] >= "0" && line[i] <= "9"))) return 0;
    return 1;
  endfunction

  // Read a bench's own symbols: a line "window FIRST LAST", then one line "victim a b" a symbol
  task automatic read_pattern(string path, ref int symbols [3][SYMBOLS]);
    int fd = $fopen(path, "r");
    int count = 0, first = -1, last = -1;
    string line;
    if (fd == 0) $fatal(1, "eye_scan: cannot open pattern file %s", path);
    while ($fgets(line, fd) > 0) begin
      int victim, a, b;
      if (line.len() <= 1) continue;
      if (first < 0) begin
        if ($sscanf(line, "window %d %d", first, last) != 2)
          $fatal(1, "eye_scan: pattern file %s does not start with its window", path);
      end
      else if (numeric(line) && $sscanf(line, "%d %d %d", victim, a, b) == 3) begin
        if (count >= SYMBOLS) $fatal(1, "eye_scan: pattern file %s is longer than %0d symbols", path, SYMBOLS);
        if (victim < -1 || victim > 1 || a < -1 || a > 1 || b < -1 || b > 1)
          $fatal(1, "eye_scan: pattern file %s holds a symbol other than -1, 0 and +1", path);
        symbols[0][count] = victim;
        symbols[1][count] = a;
        symbols[2][count] = b;
        count++;
      end
      else $fatal(1, "eye_scan: pattern file %s has a garbled line: %s", path, line);
    end
    $fclose(fd);
    if (first < 0 || last < first || last > count - 1)
      $fatal(1, "eye_scan: window %0d..%0d of pattern file %s lies outside its %0d symbols", first, last, path, count);
    for (int k = count; k < SYMBOLS; k++) for (int r = 0; r < 3; r++) symbols[r][k] = 0;
    window_first = first;
    window_last = last;
    $display("figure eye_window_symbols %0d", last - first + 1);
  endtask

  // Draw the victim and aggressor patterns, or read the bench's, and take the amplifier transfer of the boost code
  task automatic prepare(int zp, int zn, int boost);
    longint unsigned victim_state = seed_of("eye_victim");
    longint unsigned a_state = seed_of("eye_aggressor_a");
    longint unsigned b_state = seed_of("eye_aggressor_b");
    real high, middle, low;
    int symbols [3][SYMBOLS];
    string path;
    driver_levels(zp, zn, scalar("term_ohm"), high, middle, low);
    if ($value$plusargs("pattern=%s", path)) read_pattern(path, symbols);
    else
      for (int k = 0; k < SYMBOLS; k += 2) begin
        random_pair(victim_state, symbols[0][k], symbols[0][k + 1]);
        random_pair(a_state, symbols[1][k], symbols[1][k + 1]);
        random_pair(b_state, symbols[2][k], symbols[2][k + 1]);
      end
    for (int k = 0; k < SYMBOLS; k++) begin
      pattern_symbol[k] = symbols[0][k];
      pattern_victim[k] = ((symbols[0][k] > 0 ? high : symbols[0][k] < 0 ? low : middle) - middle) / pulse_dc_gain;
      pattern_a[k] = ((symbols[1][k] > 0 ? high : symbols[1][k] < 0 ? low : middle) - middle) / pulse_dc_gain;
      pattern_b[k] = ((symbols[2][k] > 0 ? high : symbols[2][k] < 0 ? low : middle) - middle) / pulse_dc_gain;
    end
    dc_in = vector("amp_dc_in");
    dc_out = vector($sformatf("amp_dc_out_c%0d", boost), dc_in.size());
    pattern_middle = middle;
  endtask

  // Levels of the three symbol groups at one sampling position, noiseless
  // A slicer clocks every other symbol, so only the symbols of its own parity count. A decision
  // feedback tap takes tap times the symbol before from each sample, as if that one was decided right.
  task automatic groups(int boost, real position, int parity, real skew, bit aggressors,
                        output real plus_low, output real zero_high, output real zero_low,
                        output real minus_high, input real tap = 0.0);
    plus_low = 1.0e9;
    zero_high = -1.0e9;
    zero_low = 1.0e9;
    minus_high = -1.0e9;
    for (int k = window_first; k <= window_last; k++) begin
      real at = 64.0 * k + position;
      real linear;
      real value;
      if (k % 2 != parity) continue;
      linear = pattern_middle + pattern_sum(boost, 0, at);
      if (aggressors)
        linear += pattern_sum(boost, 1, at - skew / step) + pattern_sum(boost, 2, at - skew / step);
      value = interpolate(dc_in, dc_out, linear);
      if (k > 0) value -= tap * pattern_symbol[k - 1];
      if (pattern_symbol[k] > 0) plus_low = value < plus_low ? value : plus_low;
      else if (pattern_symbol[k] == 0) begin
        zero_high = value > zero_high ? value : zero_high;
        zero_low = value < zero_low ? value : zero_low;
      end
      else minus_high = value > minus_high ? value : minus_high;
    end
  endtask

  // Inner eye heights: +1 against the rest, and the rest against -1
  task automatic heights(int boost, real position, int parity, real skew, bit aggressors,
                         output real upper, output real lower, input real tap = 0.0);
    real plus_low, zero_high, zero_low, minus_high;
    groups(boost, position, parity, skew, aggressors, plus_low, zero_high, zero_low, minus_high, tap);
    if (plus_low > 1.0e8 || minus_high < -1.0e8)
      $fatal(1, "eye_scan: the symbols of parity %0d in the window lack a +1 or a -1", parity);
    upper = plus_low - (zero_high > minus_high ? zero_high : minus_high);
    lower = (zero_low < plus_low ? zero_low : plus_low) - minus_high;
  endtask

  // Sampling position of a slicer in steps after its symbol's launch: its clock crossing plus its
  // decision delay, ue and le on ck, uo and lo on ckb. The strobe rises at every even symbol
  // boundary from symbol 0, so the symbol decided at the first crossing gives the parity of all.
  task automatic sampling_position(int delay_binary, int boost, int slicer, output real position,
                                   output int parity);
    real_array delay = vector("delay_ck", 64);
    real instant = delay[delay_binary] + scalar({"slicer_delay_", NAMES[slicer]}) - scalar("driver_delay");
    longint decided;
    if (slicer >= 2) instant += ui + scalar("ckb_skew");
    position = instant / step;
    decided = longint'($floor((position - cursor_index[boost]) / 64.0 + 0.5));
    position -= 64.0 * decided;
    parity = int'(decided & 1);
  endtask

  // Open span around a position, in UI, for the upper or lower eye
  task automatic width(int boost, real position, int parity, real skew, bit upper_eye, output real span);
    int right = 0, left = 0;
    real upper, lower;
    heights(boost, position, parity, skew, 1, upper, lower);
    if ((upper_eye ? upper : lower) <= 0.0) begin
      span = 0.0;
      return;
    end
    for (int d = 1; d <= 64; d++) begin
      heights(boost, position + d, parity, skew, 1, upper, lower);
      if ((upper_eye ? upper : lower) <= 0.0) break;
      right = d;
    end
    for (int d = 1; d <= 64; d++) begin
      heights(boost, position - d, parity, skew, 1, upper, lower);
      if ((upper_eye ? upper : lower) <= 0.0) break;
      left = d;
    end
    span = real'(left + right + 1) / 64.0;
  endtask

  // Print every figure of one lane's codes
  // A bench can ask for the margins alone, with a prefix on their names, for a further lane
  task automatic report(int lane, int zp, int zn, int delay_binary, int boost, int thresholds [4],
                        string prefix = "", bit margins_only = 0);
    real position [4];
    int parity [4];
    real upper [2], lower [2];
    real ignored;
    real margin [4];
    real skew = scalar("aggressor_skew");
    real worst_height = 1.0e9, worst_skew = 0.0;
    real clean_upper, clean_lower, clean_height, span;
    real span_upper = 1.0e9, span_lower = 1.0e9;
    real all_plus_low = 1.0e9, all_zero_high = -1.0e9, all_zero_low = 1.0e9, all_minus_high = -1.0e9;

    prepare(zp, zn, boost);
    for (int s = 0; s < 4; s++) sampling_position(delay_binary, boost, s, position[s], parity[s]);

    // Margins of each slicer against its own threshold at its own phase, and the code that
    // would centre it
    for (int s = 0; s < 4; s++) begin
      real plus_low, zero_high, zero_low, minus_high, shift = 0.0;
      real best = -1.0e9;
      int best_code = 0;
      real_array levels = vector({"dac_", NAMES[s]}, 128);
      void'($value$plusargs($sformatf("shift_%s_lane%0d=%%f", NAMES[s], lane), shift));
      groups(boost, position[s], parity[s], skew, 1, plus_low, zero_high, zero_low, minus_high);
      for (int code = 0; code < 128; code++) begin
        real threshold = trip_point(NAMES[s], levels[code]) + shift;
        real distance;
        if (s % 2 == 0)
          distance = smaller(plus_low - threshold, threshold - larger(zero_high, minus_high));
        else
          distance = smaller(smaller(zero_low, plus_low) - threshold, threshold - minus_high);
        if (code == thresholds[s]) margin[s] = distance;
        if (distance > best) begin
          best = distance;
          best_code = code;
        end
      end
      $display("figure %smargin_%s_mv %.3f", prefix, NAMES[s], 1.0e3 * margin[s]);
      $display("figure %sparity_%s %0d", prefix, NAMES[s], parity[s]);
      $display("figure %sbest_%s %0d", prefix, NAMES[s], best_code);
      all_plus_low = smaller(all_plus_low, plus_low);
      all_zero_high = larger(all_zero_high, zero_high);
      all_zero_low = smaller(all_zero_low, zero_low);
      all_minus_high = larger(all_minus_high, minus_high);
    end
    if (margins_only) return;

    // One-tap decision feedback: the tap that opens the smaller eye of both phases most, found by
    // a sweep of -100 to +100 mV in 0.5 mV steps at the trained instants, aggressors at the file's
    // skew. A peaking amplifier can leave a negative first post-cursor, so both signs are swept.
    if ($test$plusargs("dfe")) begin
      real best_tap = 0.0, best = -1.0e9;
      real dfe_upper = 0.0, dfe_lower = 0.0;
      for (int n = -200; n <= 200; n++) begin
        real tap = 0.5e-3 * n;
        real least_upper = 1.0e9, least_lower = 1.0e9;
        for (int p = 0; p < 2; p++) begin
          heights(boost, position[2 * p], parity[2 * p], skew, 1, upper[p], ignored, tap);
          heights(boost, position[2 * p + 1], parity[2 * p + 1], skew, 1, ignored, lower[p], tap);
          least_upper = smaller(least_upper, upper[p]);
          least_lower = smaller(least_lower, lower[p]);
        end
        if (smaller(least_upper, least_lower) > best) begin
          best = smaller(least_upper, least_lower);
          best_tap = tap;
          dfe_upper = least_upper;
          dfe_lower = least_lower;
        end
      end
      $display("figure dfe_tap_mv %.3f", 1.0e3 * best_tap);
      $display("figure dfe_eye_upper_mv %.3f", 1.0e3 * dfe_upper);
      $display("figure dfe_eye_lower_mv %.3f", 1.0e3 * dfe_lower);
    end

    // Margin scan: each slicer's margin at its own threshold as its instant moves by +-1/2 UI
    if ($test$plusargs("margin_scan"))
      for (int s = 0; s < 4; s++) begin
        real_array levels = vector({"dac_", NAMES[s]}, 128);
        real threshold = trip_point(NAMES[s], levels[thresholds[s]]);
        for (int d = -32; d <= 32; d++) begin
          real plus_low, zero_high, zero_low, minus_high, distance;
          groups(boost, position[s] + d, parity[s], skew, 1, plus_low, zero_high, zero_low, minus_high);
          if (s % 2 == 0)
            distance = smaller(plus_low - threshold, threshold - larger(zero_high, minus_high));
          else
            distance = smaller(smaller(zero_low, plus_low) - threshold, threshold - minus_high);
          $display("figure scan_%s_%0d_mv %.3f", NAMES[s], d + 32, 1.0e3 * distance);
        end
      end
    $display("figure plus_low_mv %.3f", 1.0e3 * all_plus_low);
    $display("figure zero_high_mv %.3f", 1.0e3 * all_zero_high);
    $display("figure zero_low_mv %.3f", 1.0e3 * all_zero_low);
    $display("figure minus_high_mv %.3f", 1.0e3 * all_minus_high);

    // Heights and widths at the sampling instants, aggressors at the file's skew: each phase's upper
    // eye at its upper slicer's instant and its lower eye at its lower slicer's
    for (int p = 0; p < 2; p++) begin
      heights(boost, position[2 * p], parity[2 * p], skew, 1, upper[p], ignored);
      heights(boost, position[2 * p + 1], parity[2 * p + 1], skew, 1, ignored, lower[p]);
      width(boost, position[2 * p], parity[2 * p], skew, 1, span);
      span_upper = smaller(span_upper, span);
      width(boost, position[2 * p + 1], parity[2 * p + 1], skew, 0, span);
      span_lower = smaller(span_lower, span);
    end
    $display("figure eye_upper_mv %.3f", 1.0e3 * smaller(upper[0], upper[1]));
    $display("figure eye_lower_mv %.3f", 1.0e3 * smaller(lower[0], lower[1]));
    $display("figure eye_upper_ui %.4f", span_upper);
    $display("figure eye_lower_ui %.4f", span_lower);
    $display("figure eye_even_upper_mv %.3f", 1.0e3 * upper[0]);
    $display("figure eye_even_lower_mv %.3f", 1.0e3 * lower[0]);
    $display("figure eye_odd_upper_mv %.3f", 1.0e3 * upper[1]);
    $display("figure eye_odd_lower_mv %.3f", 1.0e3 * lower[1]);

    // Sweep the aggressor skew over +-0.5 UI in 1/16 UI steps
    for (int s = -8; s <= 8; s++) begin
      real height = 1.0e9;
      for (int p = 0; p < 2; p++) begin
        heights(boost, position[2 * p], parity[2 * p], s * ui / 16.0, 1, upper[p], ignored);
        heights(boost, position[2 * p + 1], parity[2 * p + 1], s * ui / 16.0, 1, ignored, lower[p]);
        height = smaller(height, smaller(upper[p], lower[p]));
      end
      $display("figure skew_%0d_eye_mv %.3f", s, 1.0e3 * height);
      if (height < worst_height) begin
        worst_height = height;
        worst_skew = s * ui / 16.0;
      end
    end

    // Compare with the aggressors quiet
    clean_height = 1.0e9;
    for (int p = 0; p < 2; p++) begin
      heights(boost, position[2 * p], parity[2 * p], 0.0, 0, clean_upper, ignored);
      heights(boost, position[2 * p + 1], parity[2 * p + 1], 0.0, 0, ignored, clean_lower);
      clean_height = smaller(clean_height, smaller(clean_upper, clean_lower));
    end
    $display("figure eye_quiet_mv %.3f", 1.0e3 * clean_height);
    $display("figure eye_worst_skew_mv %.3f", 1.0e3 * worst_height);
    $display("figure worst_skew_s %.6g", worst_skew);
    $display("figure worst_skew_ui %.4f", worst_skew / ui);
    $display("figure xtalk_loss_pct %.3f", 100.0 * (clean_height - worst_height) / clean_height);
  endtask

endmodule
