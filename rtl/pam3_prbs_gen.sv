// Ternary PRBS generator

module pam3_prbs_gen #(
    parameter logic [14:0] SEED = 15'h7FFF
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    output logic [63:0] word
);

    logic [14:0] state, state_next;
    logic [47:0] bits;

    prbs15_ext u_ext (.state(state), .bits(bits), .state_next(state_next));
    pam3_map   u_map (.bits(bits), .word(word));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (restart)
            state <= SEED;
        else
            state <= state_next;
    end

endmodule
