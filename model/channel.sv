// Channel: symbol history through the victim and crosstalk responses
module channel (
  input  int         lane,
  input  logic       word_clk,
  input  real        victim_level [32],
  input  int         victim_symbol [32],
  input  real        aggressor_a_level [32],
  input  real        aggressor_b_level [32],
  input  longint     first_symbol,
  input  real        middle,
  input  logic       clk,
  input  real        sample_time [16],
  input  logic [2:0] boost,
  output real        amp_input [16],
  output int         expected [16],
  output logic [2:0] boost_used
);

  import model_pkg::*;

  localparam int RING = 8192;
  localparam int MASK = RING - 1;

  real history_victim [RING];
  real history_a [RING];
  real history_b [RING];
  int history_symbol [RING];
  longint written = -1;
  real launch_delay;
  real skew;

  initial begin
    for (int i = 0; i < RING; i++) begin
      history_victim[i] = 0.0;
      history_a[i] = 0.0;
      history_b[i] = 0.0;
      history_symbol[i] = 0;
    end
    #1;
    launch_delay = scalar("driver_delay");
    skew = scalar("aggressor_skew");
    if (response_length / STEPS_PER_UI + 16 * sample_lag + 256 > RING)
      $fatal(1, "model: responses of %0d steps exceed the symbol history", response_length);
  end

  // Store the words of the victim and its two aggressors
  always @(posedge word_clk)
    if (first_symbol >= 0) begin
      for (int i = 0; i < 32; i++) begin
        automatic int slot = int'((first_symbol + i) & MASK);
        history_victim[slot] = victim_level[i];
        history_a[slot] = aggressor_a_level[i];
        history_b[slot] = aggressor_b_level[i];
        history_symbol[slot] = victim_symbol[i];
      end
      written = first_symbol + 31;
    end

  // Sum one response over the history at a position given in steps after symbol 0
  function automatic real response_sum(int code, int which, real position);
    real total = 0.0;
    longint whole = longint'($floor(position));
    real frac = position - real'(whole);
    longint newest = whole >>> 6;
    longint oldest = (whole - response_length + 2 + 63) >>> 6;
    for (longint k = oldest; k <= newest; k++) begin
      int index = int'(whole - 64 * k);
      int slot = int'(k & MASK);
      real level;
      real low, high;
      case (which)
        0: begin level = history_victim[slot]; low = response_victim[code][index]; high = response_victim[code][index + 1]; end
        1: begin level = history_a[slot]; low = response_fext_a[code][index]; high = response_fext_a[code][index + 1]; end
        default: begin level = history_b[slot]; low = response_fext_b[code][index]; high = response_fext_b[code][index + 1]; end
      endcase
      total += level * (low + (high - low) * frac);
    end
    return total;
  endfunction

  always @(posedge clk) begin
    automatic int code = int'(boost);
    for (int j = 0; j < 16; j++) begin
      automatic real position = (sample_time[j] - launch_delay) / step;
      automatic longint decided = longint'($floor((position - cursor_index[code]) / 64.0 + 0.5));
      assert (written < 0 || sample_time[j] < (written + 1) * ui + launch_delay)
        else $error("lane %0d: sample at %g s lies past the symbol history", lane, sample_time[j]);
      amp_input[j] <= middle + response_sum(code, 0, position)
                    + response_sum(code, 1, position - skew / step)
                    + response_sum(code, 2, position - skew / step);
      expected[j] <= history_symbol[int'(decided & MASK)];
    end
    boost_used <= boost;
  end

endmodule
