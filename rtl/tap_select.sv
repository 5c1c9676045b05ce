// Delay code to tree selects and interpolator weight
module tap_select #(
    parameter int CODE_BITS = 8,
    parameter int EVEN_BITS = 5,
    parameter int ODD_BITS  = 4
) (
    input  logic [CODE_BITS-1:0] code,
    output logic [EVEN_BITS-1:0] even_gray,
    output logic [ODD_BITS-1:0]  odd_gray,
    output logic [8:1]           weight
);
    localparam int COARSE_BITS = CODE_BITS - 3;

    logic [COARSE_BITS-1:0] coarse;
    logic [2:0]             step;
    logic [EVEN_BITS-1:0]   even_leaf;
    logic [ODD_BITS-1:0]    odd_leaf;
    logic [3:0]             level;

    assign coarse    = code[CODE_BITS-1:3];
    assign step      = code[2:0];
    assign even_leaf = EVEN_BITS'((COARSE_BITS + 1)'(coarse) + 1'b1 >> 1);
    assign odd_leaf  = ODD_BITS'(coarse >> 1);
    assign level     = coarse[0] ? 4'd8 - 4'(step) : 4'(step);
    assign even_gray = even_leaf ^ (even_leaf >> 1);
    assign odd_gray  = odd_leaf ^ (odd_leaf >> 1);

    always_comb
        for (int i = 1; i <= 8; i++)
            weight[i] = 4'(i) <= level;
endmodule
