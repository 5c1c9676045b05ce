// Eye scan of one bit: errors at every (deskew, vref) point over 88 words (1408 bits).
// The scan walks vref up and down in alternate rows so that every move is a single step, and hands
// each point out on its own port as it is measured.
module eye_scan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [2:0]  scan_bit,
    output logic        busy,
    output logic        finished,

    // Measurement service
    output logic        measure_request,
    input  logic        measure_done,
    input  logic [7:0]  locked,
    input  logic [79:0] errors_even,
    input  logic [79:0] errors_odd,

    output logic [5:0]  deskew,
    output logic [6:0]  vref,
    output logic        point_valid,
    output logic [5:0]  point_deskew,
    output logic [6:0]  point_vref,
    output logic [10:0] point_errors
);
    localparam logic [10:0] ALL_BITS = 11'd1408;

    typedef enum logic [1:0] {IDLE, SET, WAIT} state_t;

    state_t state;
    logic   descending;
    logic   row_done;
    logic [10:0] errors;

    assign busy            = state != IDLE;
    assign measure_request = state == SET;
    assign row_done        = descending ? vref == '0 : vref == 7'd127;
    assign errors          = locked[scan_bit] ? 11'(errors_even[scan_bit*10 +: 10]) + 11'(errors_odd[scan_bit*10 +: 10])
                                              : ALL_BITS;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            descending   <= 1'b0;
            deskew       <= 6'd32;
            vref         <= '0;
            finished     <= 1'b0;
            point_valid  <= 1'b0;
            point_deskew <= '0;
            point_vref   <= '0;
            point_errors <= '0;
        end else if (abort) begin
            state       <= IDLE;
            finished    <= 1'b0;
            point_valid <= 1'b0;
        end else begin
            finished    <= 1'b0;
            point_valid <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        deskew     <= '0;
                        vref       <= '0;
                        descending <= 1'b0;
                        state      <= SET;
                    end
                SET:
                    state <= WAIT;
                WAIT:
                    if (measure_done) begin
                        point_valid  <= 1'b1;
                        point_deskew <= deskew;
                        point_vref   <= vref;
                        point_errors <= errors;
                        state        <= SET;
                        if (!row_done)
                            vref <= descending ? vref - 1'b1 : vref + 1'b1;
                        else if (deskew != 6'd63) begin
                            deskew     <= deskew + 1'b1;
                            descending <= !descending;
                        end else begin
                            finished <= 1'b1;
                            state    <= IDLE;
                        end
                    end
                default:
                    state <= IDLE;
            endcase
        end
endmodule
