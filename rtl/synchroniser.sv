// =============================================================================
// synchroniser.sv         Flop chain into the receiving clock domain
// =============================================================================

module synchroniser #(
    parameter int WIDTH  = 1,
    parameter int STAGES = 3
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [STAGES*WIDTH-1:0] chain;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            chain <= '0;
        else
            chain <= {chain[(STAGES-1)*WIDTH-1:0], in};

    assign out = chain[STAGES*WIDTH-1 -: WIDTH];

endmodule
