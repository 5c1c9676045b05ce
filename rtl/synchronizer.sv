// Two-flop synchronizer for single-bit crossings
module synchronizer #(parameter int WIDTH = 1) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {out, meta} <= '0;
        else        {out, meta} <= {meta, in};
endmodule
