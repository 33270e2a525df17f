// Model parameters and shared maths
package model_pkg;

  localparam int LANES = 16;
  localparam int BOOSTS = 8;
  localparam string SLICER_NAMES [4] = '{"ue", "le", "uo", "lo"};
  localparam int MAX_RESPONSE = 16384;
  localparam int STEPS_PER_UI = 64;
  localparam real UI_NOMINAL = 62.5e-12;
  localparam real CHANNEL_VICTIM_RAMP = 12.0e-12;
  localparam real CHANNEL_AGGRESSOR_RAMP = 25.0e-12;

  typedef real real_array[];

  // parameter store
  real values[$];
  int item_offset[string];
  int item_count[string];
  string loaded_path = "";

  // combined responses: driver edge, line and amplifier linear part, per boost code
  real response_victim[BOOSTS][MAX_RESPONSE];
  real response_fext_a[BOOSTS][MAX_RESPONSE];
  real response_fext_b[BOOSTS][MAX_RESPONSE];
  int response_length;
  int cursor_index[BOOSTS];
  real pulse_dc_gain;
  real ui;
  real step;
  longint sample_lag;
  bit checking = 0;
  bit out_of_reset = 0;
  bit drifting = 0;
  real clock_drift_ps [LANES] = '{default: 0.0};
  longint decisions[LANES][4];
  longint decision_errors[LANES][4];

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_number(string token);
    bit digits = 0;
    bit exponent = 0;
    for (int i = 0; i < token.len(); i++) begin
      byte c = token.getc(i);
      if (c >= "0" && c <= "9") digits = 1;
      else if (c == "e" || c == "E") begin
        if (!digits || exponent) return 0;
        exponent = 1;
      end
      else if (c == "+" || c == "-") begin
        if (i != 0 && token.getc(i - 1) != "e" && token.getc(i - 1) != "E") return 0;
      end
      else if (c != ".") return 0;
    end
    return digits;
  endfunction

  // Read the parameter file; every line is a name and its numbers
  function automatic void load(string path);
    int fd;
    int line_number = 0;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      string name = "";
      int start;
      int i = 0;
      int count = 0;
      int first = values.size();
      line_number++;

      // drop the comment
      for (int j = 0; j < line.len(); j++)
        if (line.getc(j) == "#") begin
          line = line.substr(0, j - 1);
          break;
        end

      // split into tokens
      while (i < line.len()) begin
        string token;
        while (i < line.len() && is_space(line.getc(i))) i++;
        if (i >= line.len()) break;
        start = i;
        while (i < line.len() && !is_space(line.getc(i))) i++;
        token = line.substr(start, i - 1);
        if (name == "") name = token;
        else begin
          if (!is_number(token))
            $fatal(1, "model: %s line %0d: '%s' is not a number", path, line_number, token);
          values.push_back(token.atoreal());
          count++;
        end
      end
      if (name == "") continue;
      if (count == 0) $fatal(1, "model: %s line %0d: %s has no value", path, line_number, name);
      if (item_offset.exists(name)) $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);
      item_offset[name] = first;
      item_count[name] = count;
    end
    $fclose(fd);
    loaded_path = path;
  endfunction

  function automatic int length(string name);
    if (!item_count.exists(name)) $fatal(1, "model: parameter file %s lacks %s", loaded_path, name);
    return item_count[name];
  endfunction

  // Fetch an item, checking its length when one is required
  function automatic real_array vector(string name, int expected = 0);
    real_array data;
    int count = length(name);
    if (expected > 0 && count != expected)
      $fatal(1, "model: %s has %0d values in %s, %0d expected", name, count, loaded_path, expected);
    data = new[count];
    for (int i = 0; i < count; i++) data[i] = values[item_offset[name] + i];
    return data;
  endfunction

  function automatic real scalar(string name);
    real_array data = vector(name, 1);
    return data[0];
  endfunction

  // Interpolate a table against its abscissa, holding the end values
  function automatic real interpolate(real_array x, real_array y, real at);
    int low = 0;
    int high = x.size() - 1;
    if (at <= x[0]) return y[0];
    if (at >= x[high]) return y[high];
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (x[middle] <= at) low = middle;
      else high = middle;
    end
    return y[low] + (y[high] - y[low]) * (at - x[low]) / (x[high] - x[low]);
  endfunction

  // Trip point of a slicer on amp_out at a DAC output, its in-situ offset interpolated between the
  // characterised thresholds and held beyond them
  function automatic real trip_point(string name, real threshold);
    real_array at = vector({"slicer_threshold_", name});
    real_array offset = vector({"slicer_offset_", name}, at.size());
    return threshold + interpolate(at, offset, threshold);
  endfunction

  function automatic real smaller(real a, real b);
    return a < b ? a : b;
  endfunction

  function automatic real larger(real a, real b);
    return a > b ? a : b;
  endfunction

  // Seed a generator from a readable name (FNV-1a)
  function automatic longint unsigned seed_of(string name);
    longint unsigned hash = 64'hcbf29ce484222325;
    for (int i = 0; i < name.len(); i++) begin
      hash = hash ^ longint'(name.getc(i));
      hash = hash * 64'h100000001b3;
    end
    return hash == 0 ? 64'h9e3779b97f4a7c15 : hash;
  endfunction

  function automatic longint unsigned next_random(ref longint unsigned state);
    longint unsigned z;
    state = state + 64'h9e3779b97f4a7c15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(ref longint unsigned state);
    return (real'(next_random(state) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(ref longint unsigned state);
    real u1 = uniform(state);
    real u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Draw two symbols from three random bits through the mapping table
  function automatic void random_pair(ref longint unsigned state, output int first, output int second);
    int bits3 = int'(next_random(state) >> 61);
    int table_first[8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
    int table_second[8] = '{-1, 0, 1, -1, 1, -1, 0, 1};
    first = table_first[bits3];
    second = table_second[bits3];
  endfunction

  // Symbol of a thermometer pair {upper, lower}; the bubble drives as the middle level
  function automatic int symbol_of(logic [1:0] pair);
    case (pair)
      2'b11: return 1;
      2'b00: return -1;
      default: return 0;
    endcase
  endfunction

  function automatic logic [1:0] pair_of(int symbol);
    return symbol > 0 ? 2'b11 : symbol < 0 ? 2'b00 : 2'b01;
  endfunction

  function automatic logic [5:0] gray_to_binary(logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [5:0] binary_to_gray(logic [5:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // Steps of the ramp that slows a pulse driven with a source ramp to the driver's ramp
  function automatic int added_ramp(real driver_ramp, real source_ramp);
    real extra = driver_ramp ** 2 - source_ramp ** 2;
    int steps = extra > 0.0 ? int'($sqrt(extra) / step) : 1;
    return steps < 1 ? 1 : steps;
  endfunction

  // Build the combined responses once the file is loaded
  function automatic void build_responses();
    real_array pulse = vector("channel_pulse");
    real_array fext_a = vector("channel_fext_a", pulse.size());
    real_array fext_b = vector("channel_fext_b", pulse.size());
    real edge_time = scalar("driver_edge");
    int ramp_victim;
    int ramp_aggressor;
    real sum = 0.0;
    int steps;
    real_array pulse_edge;
    real_array fext_a_edge;
    real_array fext_b_edge;

    ui = scalar("ui");
    step = scalar("step");
    if (ui < 0.999 * UI_NOMINAL || ui > 1.001 * UI_NOMINAL)
      $fatal(1, "model: ui %g differs from the clocks' %g", ui, UI_NOMINAL);
    if (step < 0.999 * ui / STEPS_PER_UI || step > 1.001 * ui / STEPS_PER_UI)
      $fatal(1, "model: step %g is not ui/64", step);

    // Take the DC gain from the pulse before the edge is applied
    foreach (pulse[i]) sum += pulse[i];
    pulse_dc_gain = sum / STEPS_PER_UI;
    if (pulse_dc_gain <= 0.05) $fatal(1, "model: channel_pulse has a DC gain of %g", pulse_dc_gain);

    // Slow the pulses to the driver's own edge. The channel deck drives the victim and the
    // aggressors with linear ramps of CHANNEL_VICTIM_RAMP and CHANNEL_AGGRESSOR_RAMP, so only the
    // part of the driver's ramp (20-80 % is 0.6 of it) beyond those is added, in quadrature.
    ramp_victim = added_ramp(edge_time / 0.6, CHANNEL_VICTIM_RAMP);
    ramp_aggressor = added_ramp(edge_time / 0.6, CHANNEL_AGGRESSOR_RAMP);
    steps = pulse.size() + (ramp_victim > ramp_aggressor ? ramp_victim : ramp_aggressor) - 1;
    pulse_edge = new[steps];
    fext_a_edge = new[steps];
    fext_b_edge = new[steps];
    for (int i = 0; i < steps; i++) begin
      real v = 0.0, a = 0.0, b = 0.0;
      for (int j = 0; j < ramp_victim; j++)
        if (i - j >= 0 && i - j < pulse.size()) v += pulse[i - j];
      for (int j = 0; j < ramp_aggressor; j++)
        if (i - j >= 0 && i - j < pulse.size()) begin
          a += fext_a[i - j];
          b += fext_b[i - j];
        end
      pulse_edge[i] = v / ramp_victim;
      fext_a_edge[i] = a / ramp_aggressor;
      fext_b_edge[i] = b / ramp_aggressor;
    end

    // Convolve with the amplifier impulse response of each boost code
    for (int code = 0; code < BOOSTS; code++) begin
      real_array amp_step = vector($sformatf("amp_step_c%0d", code));
      real_array impulse = new[amp_step.size()];
      real peak = -1.0e9;
      int first = 0, last = 0;
      int total = steps + amp_step.size() - 1;
      if (total > MAX_RESPONSE) total = MAX_RESPONSE;
      if (code == 0) response_length = total;
      else if (total < response_length) response_length = total;
      foreach (amp_step[j]) impulse[j] = amp_step[j] - (j == 0 ? 0.0 : amp_step[j - 1]);
      for (int i = 0; i < MAX_RESPONSE; i++) begin
        response_victim[code][i] = 0.0;
        response_fext_a[code][i] = 0.0;
        response_fext_b[code][i] = 0.0;
      end
      for (int i = 0; i < steps; i++)
        for (int j = 0; j < impulse.size() && i + j < MAX_RESPONSE; j++) begin
          response_victim[code][i + j] += pulse_edge[i] * impulse[j];
          response_fext_a[code][i + j] += fext_a_edge[i] * impulse[j];
          response_fext_b[code][i + j] += fext_b_edge[i] * impulse[j];
        end

      // Take the cursor as the middle of the span within 10 % of the peak, so that a flat top
      // is sampled in its centre
      for (int i = 0; i < MAX_RESPONSE; i++)
        if (response_victim[code][i] > peak) begin
          peak = response_victim[code][i];
          first = i;
        end
      last = first;
      while (last + 1 < MAX_RESPONSE && response_victim[code][last + 1] >= 0.9 * peak) last++;
      while (first > 0 && response_victim[code][first - 1] >= 0.9 * peak) first--;
      cursor_index[code] = (first + last) / 2;
    end
  endfunction

  // Look back far enough that every sample lies in the symbol history already written
  function automatic void set_sample_lag();
    real_array delay = vector("delay_ck", 64);
    real latest = 0.0;
    real slowest = 0.0;
    foreach (delay[i]) if (delay[i] > latest) latest = delay[i];
    foreach (SLICER_NAMES[s]) slowest = larger(slowest, scalar({"slicer_delay_", SLICER_NAMES[s]}));
    latest += slowest + (scalar("ckb_skew") > 0.0 ? scalar("ckb_skew") : 0.0);
    latest += 10.0 * scalar("jitter_rms") + 500.0e-12;
    sample_lag = longint'($ceil(latest / 500.0e-12)) + 1;
  endfunction

  // Pad levels of the three symbols at the codes in use, against the termination to vdd
  function automatic void driver_levels(int zp, int zn, real term_ohm,
                                        output real high, output real middle, output real low);
    real_array pullup_ohm = vector("driver_pullup_ohm", 64);
    real_array pulldown_ohm = vector("driver_pulldown_ohm", 64);
    real vdd = scalar("vdd");
    real r_up = pullup_ohm[zp];
    real r_down = pulldown_ohm[zn];
    real open_circuit = vdd * r_down / (r_up + r_down);
    real r_middle = 2.0 * r_up * r_down / (r_up + r_down);
    high = vdd;
    middle = open_circuit + (vdd - open_circuit) * r_middle / (r_middle + term_ohm);
    low = vdd * r_down / (r_down + term_ohm);
  endfunction

  // Sample one response at a fractional step index
  function automatic real response_at(int code, int which, real index);
    int i = $rtoi(index);
    real frac = index - i;
    real low, high;
    if (index < 0.0 || i >= response_length - 1) return 0.0;
    case (which)
      0: begin low = response_victim[code][i]; high = response_victim[code][i + 1]; end
      1: begin low = response_fext_a[code][i]; high = response_fext_a[code][i + 1]; end
      default: begin low = response_fext_b[code][i]; high = response_fext_b[code][i + 1]; end
    endcase
    return low + (high - low) * frac;
  endfunction

endpackage
