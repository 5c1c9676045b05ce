// Counting window on rxclk, started and acknowledged by toggles from the controller clock.
// After a request it lets the lanes settle for 16 cycles while the checkers seed, counts over the
// requested number of words, then holds the counts and toggles the acknowledge. The counts stay
// unchanged until the next request, so the controller can read them as a stable bus.
module measurement (
    input  logic       rxclk,
    input  logic       rst_n,
    input  logic       request_toggle,
    input  logic [6:0] words,
    output logic       acknowledge_toggle,
    output logic       heartbeat,
    output logic       clear,
    output logic       seed,
    output logic       count
);
    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

    state_t     state;
    logic       request_sync;
    logic       request_seen;
    logic [6:0] cycles;
    logic [1:0] divider;

    synchronizer request_synchronizer (.clk(rxclk), .rst_n(rst_n), .in(request_toggle), .out(request_sync));

    // Strobe activity, a quarter of rxclk so the controller samples it safely
    always_ff @(posedge rxclk or negedge rst_n)
        if (!rst_n) divider <= '0;
        else        divider <= divider + 1'b1;
    assign heartbeat = divider[1];

    assign clear = state == IDLE && request_sync != request_seen;
    assign seed  = state == SETTLE;
    assign count = state == COUNT;

    always_ff @(posedge rxclk or negedge rst_n)
        if (!rst_n) begin
            state              <= IDLE;
            request_seen       <= 1'b0;
            acknowledge_toggle <= 1'b0;
            cycles             <= '0;
        end else begin
            case (state)
                IDLE:
                    if (request_sync != request_seen) begin
                        request_seen <= request_sync;
                        cycles       <= 7'd15;
                        state        <= SETTLE;
                    end
                SETTLE:
                    if (cycles == '0) begin
                        cycles <= words - 1'b1;
                        state  <= COUNT;
                    end else begin
                        cycles <= cycles - 1'b1;
                    end
                COUNT:
                    if (cycles == '0) begin
                        acknowledge_toggle <= ~acknowledge_toggle;
                        state              <= IDLE;
                    end else begin
                        cycles <= cycles - 1'b1;
                    end
                default:
                    state <= IDLE;
            endcase
        end
endmodule
