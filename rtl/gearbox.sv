// Two 8-bit rxd words a cycle into one 16-bit word, bit 0 earliest
module gearbox (
    input  logic        rxclk,
    input  logic        rst_n,
    input  logic [7:0]  rxd,
    output logic [15:0] word
);
    logic [7:0] rising_half;
    logic [7:0] falling_half;

    always_ff @(negedge rxclk or negedge rst_n)
        if (!rst_n) falling_half <= '0;
        else        falling_half <= rxd;

    always_ff @(posedge rxclk or negedge rst_n)
        if (!rst_n) begin
            rising_half <= '0;
            word        <= '0;
        end else begin
            word        <= {falling_half, rising_half};
            rising_half <= rxd;
        end
endmodule
