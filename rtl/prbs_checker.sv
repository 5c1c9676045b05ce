// Self-seeding PRBS7 checker for one bit, 16 decisions a cycle.
// While seeding it keeps a state that predicts the word within two bits and otherwise loads its state from the
// last seven received bits; while counting it runs on its own prediction and counts mismatches and ones,
// even-slicer bits (even positions) apart from odd-slicer bits. The state it counted from is reported as its
// phase, and an all-zero seed leaves it unlocked.
module prbs_checker (
    input  logic        rxclk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        clear,
    input  logic        seed,
    input  logic        count,
    output logic        locked,
    output logic [6:0]  phase,
    output logic [9:0]  errors_even,
    output logic [9:0]  errors_odd,
    output logic [9:0]  ones_even,
    output logic [9:0]  ones_odd
);
    localparam logic [15:0] EVEN_MASK = 16'h5555;

    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] predicted;
    logic [15:0] mismatch;
    logic [6:0]  received_seed;

    prbs_generator reference (.state(state), .word(predicted), .next_state(next_state));

    // Latest bit in state[0]
    always_comb
        for (int i = 0; i < 7; i++)
            received_seed[i] = word[15 - i];

    assign mismatch = predicted ^ word;

    // Five bits, because a word can hold 16 mismatches
    function automatic logic [4:0] ones_in(input logic [15:0] bits);
        ones_in = '0;
        for (int i = 0; i < 16; i++)
            ones_in = ones_in + 5'(bits[i]);
    endfunction

    always_ff @(posedge rxclk or negedge rst_n)
        if (!rst_n) begin
            state       <= '0;
            locked      <= 1'b0;
            phase       <= '0;
            errors_even <= '0;
            errors_odd  <= '0;
            ones_even   <= '0;
            ones_odd    <= '0;
        end else if (clear) begin
            locked      <= 1'b0;
            errors_even <= '0;
            errors_odd  <= '0;
            ones_even   <= '0;
            ones_odd    <= '0;
        end else if (seed) begin
            // A seed taken where one slicer errs would void the other slicer's count as well
            if (locked && ones_in(mismatch) <= 5'd2) begin
                state <= next_state;
                phase <= next_state;
            end else begin
                state  <= received_seed;
                phase  <= received_seed;
                locked <= received_seed != '0;
            end
        end else if (count) begin
            state       <= next_state;
            errors_even <= errors_even + 10'(ones_in(mismatch & EVEN_MASK));
            errors_odd  <= errors_odd + 10'(ones_in(mismatch & ~EVEN_MASK));
            ones_even   <= ones_even + 10'(ones_in(word & EVEN_MASK));
            ones_odd    <= ones_odd + 10'(ones_in(word & ~EVEN_MASK));
        end
endmodule
