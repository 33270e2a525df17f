// Clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef OPENROAD_CLKGATE
    // the platform's integrated clock gate, through the flow's map
    OPENROAD_CLKGATE u_icg (.CK(clk), .E(enable), .GCK(gated));
`else
    logic enable_latched;

    // hold the enable through the high phase, as an integrated clock gate does
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk & enable_latched;
`endif

endmodule
