// Clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    // hold the enable through the high phase, as an integrated clock gate does
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk & enable_latched;

endmodule
