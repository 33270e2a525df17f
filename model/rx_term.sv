// Receiver termination
module rx_term (
  output real resistance
);

  initial begin
    #1;
    resistance = model_pkg::scalar("term_ohm");
  end

endmodule
