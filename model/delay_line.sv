// Strobe delay line
module delay_line (
  input  int         lane,
  input  logic       clk,
  input  logic [5:0] code,
  input  real        rise [4],
  input  real        fall [4],
  output real        rise_out [4],
  output real        fall_out [4]
);

  import model_pkg::*;

  real delay[];
  logic [5:0] last_code;
  bit started = 0;
  realtime last_edge = 0;

  initial begin
    #1;
    delay = vector("delay_ck", 64);
  end

  always @(posedge clk) begin
    automatic logic [5:0] binary = gray_to_binary(code);
    automatic logic [5:0] last_binary = gray_to_binary(last_code);
    if (out_of_reset)
      assert (!$isunknown(code)) else $error("lane %0d: delay code unknown", lane);
    // Across a stopped strobe no edge is in flight, so only consecutive edges are compared
    if (started && code != last_code && $realtime - last_edge < 600.0)
      assert (binary == last_binary + 6'd1 || binary == last_binary - 6'd1)
        else $error("lane %0d: delay code moved from %0d to %0d in one update", lane, last_binary, binary);
    last_code <= code;
    last_edge = $realtime;
    started <= out_of_reset;
    for (int j = 0; j < 4; j++) begin
      rise_out[j] <= rise[j] + delay[binary];
      fall_out[j] <= fall[j] + delay[binary];
    end
  end

endmodule
