// Offset calibration of the DQS receiver, then of the 16 slicers of a byte.
// Every trim starts at code 0 and sweeps upward; after each step the logic waits 16 cycles and counts ones in
// 64 decisions with the receiver's inputs tied to vref. A trim stops at the first code with fewer than 32 ones,
// or one code back when that count was nearer 32, with a low flag when code 0 already gave fewer than 32 and
// a high flag when code 31 still gave 32 or more.
module offset_calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    output logic        busy,
    output logic        finished,

    // Measurement service
    output logic        measure_request,
    output logic        measure_dqs,
    input  logic        measure_done,
    input  logic [79:0] ones_even,
    input  logic [79:0] ones_odd,
    input  logic [6:0]  dqs_ones,

    output logic        cal_dq,
    output logic        cal_dqs,
    output logic [39:0] trim_even,
    output logic [39:0] trim_odd,
    output logic [4:0]  trim_dqs,
    output logic [15:0] flag_even,
    output logic [15:0] flag_odd,
    output logic [1:0]  flag_dqs
);
    localparam logic [1:0] FLAG_NONE = 2'd0, FLAG_LOW = 2'd1, FLAG_HIGH = 2'd2;
    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam int SLICERS = 17;

    typedef enum logic [1:0] {IDLE, MEASURE, WAIT, EVALUATE} state_t;

    state_t              state;
    logic                dqs_stage;
    logic                dqs_calibrated;
    logic [SLICERS-1:0]  searching;
    logic [4:0]          trim [SLICERS];
    logic [1:0]          flag [SLICERS];
    logic [6:0]          previous [SLICERS];
    logic [6:0]          ones [SLICERS];

    // Slicer order: even 0..7, odd 8..15, DQS receiver 16
    always_comb begin
        for (int b = 0; b < 8; b++) begin
            ones[b]     = 7'(ones_even[b*10 +: 10]);
            ones[b + 8] = 7'(ones_odd[b*10 +: 10]);
        end
        ones[16] = dqs_ones;
        for (int b = 0; b < 8; b++) begin
            trim_even[b*5 +: 5] = trim[b];
            trim_odd[b*5 +: 5]  = trim[b + 8];
            flag_even[b*2 +: 2] = flag[b];
            flag_odd[b*2 +: 2]  = flag[b + 8];
        end
        trim_dqs = trim[16];
        flag_dqs = flag[16];
    end

    function automatic logic [5:0] distance_to_half(input logic [6:0] count);
        distance_to_half = count >= 7'd32 ? 6'(count - 7'd32) : 6'(7'd32 - count);
    endfunction

    // Slicers that stop at this evaluation
    function automatic logic [SLICERS-1:0] next_done_mask();
        for (int i = 0; i < SLICERS; i++)
            next_done_mask[i] = ones[i] < 7'd32 || trim[i] == 5'd31;
    endfunction

    assign busy            = state != IDLE;
    assign measure_request = state == MEASURE;
    assign measure_dqs     = dqs_stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            dqs_stage <= 1'b0;
            dqs_calibrated <= 1'b0;
            searching <= '0;
            cal_dq    <= 1'b0;
            cal_dqs   <= 1'b0;
            finished  <= 1'b0;
            for (int i = 0; i < SLICERS; i++) begin
                trim[i]     <= TRIM_RESET;
                flag[i]     <= FLAG_NONE;
                previous[i] <= '0;
            end
        end else if (abort) begin
            state     <= IDLE;
            dqs_stage <= 1'b0;
            searching <= '0;
            cal_dq    <= 1'b0;
            cal_dqs   <= 1'b0;
            finished  <= 1'b0;
            for (int i = 0; i < 16; i++) begin
                trim[i] <= TRIM_RESET;
                flag[i] <= FLAG_NONE;
            end

            // The DQS receiver keeps a finished calibration, so its hysteresis still holds an idle strobe
            // during a retry
            if (!dqs_calibrated) begin
                trim[16] <= TRIM_RESET;
                flag[16] <= FLAG_NONE;
            end
        end else begin
            finished <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        for (int i = 0; i < SLICERS; i++) begin
                            trim[i] <= i < 16 ? TRIM_RESET : 5'd0;
                            flag[i] <= FLAG_NONE;
                        end
                        searching      <= 17'h10000;
                        dqs_stage      <= 1'b1;
                        dqs_calibrated <= 1'b0;
                        cal_dqs        <= 1'b1;
                        state          <= MEASURE;
                    end
                MEASURE:
                    state <= WAIT;
                WAIT:
                    if (measure_done)
                        state <= EVALUATE;
                EVALUATE: begin
                    for (int i = 0; i < SLICERS; i++)
                        if (searching[i]) begin
                            if (ones[i] < 7'd32) begin
                                searching[i] <= 1'b0;
                                if (trim[i] == '0)
                                    flag[i] <= FLAG_LOW;
                                else if (distance_to_half(previous[i]) < distance_to_half(ones[i]))
                                    trim[i] <= trim[i] - 1'b1;
                            end else if (trim[i] == 5'd31) begin
                                searching[i] <= 1'b0;
                                flag[i]      <= FLAG_HIGH;
                            end else begin
                                previous[i] <= ones[i];
                                trim[i]     <= trim[i] + 1'b1;
                            end
                        end

                    // Next slicer, next stage or done
                    if ((searching & ~next_done_mask()) != '0) begin
                        state <= MEASURE;
                    end else if (dqs_stage) begin
                        dqs_stage      <= 1'b0;
                        dqs_calibrated <= 1'b1;
                        cal_dqs        <= 1'b0;
                        cal_dq         <= 1'b1;
                        searching      <= 17'h0ffff;
                        state          <= MEASURE;
                        for (int i = 0; i < 16; i++)
                            trim[i] <= 5'd0;
                    end else begin
                        cal_dq   <= 1'b0;
                        finished <= 1'b1;
                        state    <= IDLE;
                    end
                end
                default:
                    state <= IDLE;
            endcase
        end

endmodule
