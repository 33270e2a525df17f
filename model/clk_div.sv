// Divider: lane clock and slicer clock edges
module clk_div (
  input  int         lane,
  input  real  phase_ps,
  input  real  rise [4],
  input  real  fall [4],
  output logic clk2g,
  output real  ck [4],
  output real  ckb [4]
);

  import model_pkg::*;

  real skew;

  initial begin
    clk2g = 0;
    #1;
    skew = scalar("ckb_skew");
    #(phase_ps + 10.0);
    forever #250 clk2g = ~clk2g;
  end

  always_comb
    for (int j = 0; j < 4; j++) begin
      ck[j] = rise[j];
      ckb[j] = fall[j] + skew;
    end

endmodule
