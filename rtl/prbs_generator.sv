// Next 16 bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit state
module prbs_generator (
    input  logic [6:0]  state,
    output logic [15:0] word,
    output logic [6:0]  next_state
);
    // state[i] holds bit n-1-i, so bit n = state[5] ^ state[6]; word[0] is the earliest bit
    always_comb begin
        logic [6:0] history;
        history = state;
        for (int i = 0; i < 16; i++) begin
            word[i] = history[5] ^ history[6];
            history = {history[5:0], word[i]};
        end
        next_state = history;
    end
endmodule
