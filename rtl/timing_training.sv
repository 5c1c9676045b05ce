// Strobe centring, per-bit deskew, duty trim, phase check and vref centring for a byte.
// Each code of a sweep is measured once per threshold, and a bit passes only where it passes at every threshold.
// A plain strobe sweep and a vref sweep find the vref centre, and strobe sweeps at the centre plus and minus a
// growing offset narrow the byte run, over the plain run's codes, to its last 16-code width. Even and odd runs
// of every bit then give deskew and duty, the duty is measured once more, and a last sweep centres vref at the
// trained timing on the runs where every live bit passes.
module timing_training (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [6:0]  vref_start,
    input  logic [5:0]  threshold_offset,
    output logic        busy,
    output logic        finished,
    output logic        failed,
    output logic [1:0]  stage,

    // Measurement service
    output logic        measure_request,
    input  logic        measure_done,
    input  logic [7:0]  locked,
    input  logic [55:0] phase,
    input  logic [79:0] errors_even,
    input  logic [79:0] errors_odd,

    // Codes and flags
    output logic [7:0]  strobe,
    output logic [6:0]  vref,
    output logic [47:0] deskew,
    output logic [31:0] duty,
    output logic [5:0]  offset_used,
    output logic [7:0]  dead,
    output logic [7:0]  clipped,
    output logic [7:0]  edge_flag,
    output logic [7:0]  phase_flag,
    output logic [7:0]  duty_clipped,
    output logic        timing_error,
    output logic        fallback,
    output logic        vref_error
);
    localparam logic [1:0] EARLIEST = 2'd0, LONGEST = 2'd1, NEAREST = 2'd2;
    localparam logic [1:0] STAGE_CENTRING = 2'd1, STAGE_DESKEW = 2'd2, STAGE_VREF = 2'd3;
    localparam logic [7:0] MINIMUM_RUN = 8'd16;

    typedef enum logic [2:0] {PLAIN, VREF_SWEEP, OFFSET, EVEN, ODD, CHECK, PHASE, FINAL_VREF} purpose_t;
    typedef enum logic [2:0] {IDLE, SET, WAIT, FEED, FINISH, SETTLE} state_t;

    state_t     state;
    purpose_t   purpose;
    logic [7:0] code;
    logic       threshold_low;
    logic [6:0] vref_centre;
    logic [5:0] offset;
    logic       growing_by_two;
    logic       have_good;
    logic [7:0] good_first;
    logic [7:0] good_final;
    logic [7:0] centre;
    logic [7:0] live;
    logic [7:0] ever_passed;
    logic [7:0] plain_first;
    logic [7:0] plain_final;

    logic [8:0] centre_even [8];
    logic [8:0] predicted [8];
    logic [5:0] deskew_code [8];
    logic [3:0] duty_code [8];

    // Accumulated over the thresholds of one code
    logic [7:0] pass_even;
    logic [7:0] pass_odd;

    // Bits that the byte counts at this code, in the open byte run and in the byte run taken
    logic [7:0] counted;
    logic [7:0] run_bits;
    logic [7:0] found_bits;

    // End-of-sweep state of the bit windows, for the top end of the byte run
    logic [7:0] open_at_end;
    logic [7:0] open_start_at_end [8];
    logic [7:0] open_counted_at_end;

    // Bit windows that the byte counted before its run was taken. A window that never was is on another
    // checker phase, a UI away, and may run to the top code.
    logic [7:0] window_counted;
    logic [7:0] window_input;
    logic [7:0] counted_here;

    logic       sweeping_vref;
    logic       paired;
    logic [7:0] last_code;
    logic       last_step;

    assign sweeping_vref = purpose == VREF_SWEEP || purpose == FINAL_VREF;
    assign paired        = offset != '0 && !sweeping_vref;
    assign last_code     = sweeping_vref ? 8'd127 : 8'd255;
    assign last_step     = code == last_code;

    always_comb
        for (int b = 0; b < 8; b++) begin
            deskew[b*6 +: 6] = deskew_code[b];
            duty[b*4 +: 4]   = duty_code[b];
        end

    // Bits and byte at this code. Checker phases are compared only within one measurement, because every
    // burst starts at its own point of the pattern.
    logic [7:0] bit_pass;
    logic [7:0] measured_pass;
    logic       byte_pass;
    logic       byte_pass_now;
    logic [6:0] phase_of [8];
    logic [6:0] byte_phase;
    logic       byte_phase_found;

    logic [7:0] measured_even;
    logic [7:0] measured_odd;
    logic [7:0] both_pass;
    logic [7:0] counted_now;
    logic [7:0] required;
    logic       required_pass;

    assign bit_pass      = pass_even & pass_odd;
    assign measured_pass = measured_even & measured_odd;
    assign both_pass     = measured_pass & (threshold_low ? bit_pass : 8'hff);

    // The last vref sweep needs every live bit that is on the byte's phase
    assign required      = live & ~phase_flag;
    assign required_pass = &(measured_pass | ~required);

    always_comb begin
        for (int b = 0; b < 8; b++) begin
            phase_of[b]      = phase[b*7 +: 7];
            measured_even[b] = locked[b] && errors_even[b*10 +: 10] == '0;
            measured_odd[b]  = locked[b] && errors_odd[b*10 +: 10] == '0;
        end
        for (int i = 0; i < 8; i++) begin
            logic [3:0] same;
            same = '0;
            for (int j = 0; j < 8; j++)
                same = same + 4'(both_pass[j] && phase_of[j] == phase_of[i]);
            counted_now[i] = both_pass[i] && same >= 4'd5;
        end
        byte_pass_now = |counted_now;
    end

    // Phase of the byte from one measurement, for the phase check
    always_comb begin
        byte_phase       = '0;
        byte_phase_found = 1'b0;
        for (int i = 7; i >= 0; i--) begin
            logic [3:0] same;
            same = '0;
            for (int j = 0; j < 8; j++)
                same = same + 4'(live[j] && locked[j] && phase_of[j] == phase_of[i]);
            if (live[i] && locked[i] && same >= 4'd5) begin
                byte_phase       = phase_of[i];
                byte_phase_found = 1'b1;
            end
        end
    end

    // Run trackers
    logic       tracker_clear;
    logic       tracker_step;
    logic       byte_found;
    logic [7:0] byte_first;
    logic [7:0] byte_final;
    logic [7:0] even_found, odd_found, even_at_end, odd_at_end, window_open, window_low, window_reaches_end;
    logic [7:0] even_first [8];
    logic [7:0] even_final [8];
    logic [7:0] odd_first [8];
    logic [7:0] odd_final [8];
    logic [7:0] window_start [8];
    logic [1:0] byte_mode;
    logic       byte_touch;
    logic       byte_closing;
    logic       byte_taking;
    logic [7:0] bound_first;
    logic [7:0] bound_final;

    // A run is void where the window of a bit it counts starts at code 0. At an offset only a run over the
    // plain run's codes is taken, because checkers that lock to any phase also pass a run a UI away.
    assign byte_mode   = sweeping_vref ? LONGEST : EARLIEST;
    assign byte_touch  = !sweeping_vref && |(window_low & counted);
    assign bound_first = purpose == OFFSET ? plain_first : 8'd0;
    assign bound_final = purpose == OFFSET ? plain_final : 8'd255;

    run_tracker byte_tracker (
        .clk(clk), .rst_n(rst_n), .clear(tracker_clear), .step(tracker_step), .code(code), .last(last_step),
        .pass(byte_pass), .touch(byte_touch), .mode(byte_mode),
        .minimum(sweeping_vref ? 8'd1 : MINIMUM_RUN), .reference('0), .bound_first(bound_first),
        .bound_final(bound_final), .end_voids(!sweeping_vref),
        .found(byte_found), .first(byte_first), .final_code(byte_final), .at_end(),
        .open_run(), .open_start(), .low_now(), .reaches_end(), .closing(byte_closing), .taking(byte_taking)
    );

    // Bit runs have no minimum length. At the last offset a weak bit's run can be just under 16 codes while
    // the byte run is not, and skipping it would pair the bit with a window a UI away.
    for (genvar b = 0; b < 8; b++) begin : bit_trackers
        logic       even_input;
        logic [1:0] even_mode;
        logic [8:0] even_reference;
        logic [8:0] odd_reference;

        // Bit windows during byte sweeps, even runs otherwise
        // Even runs stay apart from odd ones through both bit sweeps, or a bit whose even and odd windows do
        // not overlap would find no run
        assign even_input      = (purpose == EVEN || purpose == ODD || purpose == CHECK) ? pass_even[b] : bit_pass[b];
        assign even_mode       = (purpose == EVEN || purpose == ODD || purpose == CHECK) ? NEAREST : EARLIEST;
        assign window_input[b] = even_input;
        assign even_reference = purpose == CHECK ? predicted[b] : {centre, 1'b0};
        assign odd_reference  = purpose == CHECK ? predicted[b] : centre_even[b];

        run_tracker even_tracker (
            .clk(clk), .rst_n(rst_n), .clear(tracker_clear), .step(tracker_step), .code(code),
            .last(last_step), .pass(even_input), .touch(1'b0), .mode(even_mode), .minimum(8'd1),
            .reference(even_reference), .bound_first(8'd0), .bound_final(8'd255), .end_voids(1'b0),
            .found(even_found[b]), .first(even_first[b]), .final_code(even_final[b]), .at_end(even_at_end[b]),
            .open_run(window_open[b]), .open_start(window_start[b]), .low_now(window_low[b]),
            .reaches_end(window_reaches_end[b]), .closing(), .taking()
        );

        run_tracker odd_tracker (
            .clk(clk), .rst_n(rst_n), .clear(tracker_clear), .step(tracker_step), .code(code),
            .last(last_step), .pass(pass_odd[b]), .touch(1'b0), .mode(NEAREST), .minimum(8'd1),
            .reference(odd_reference), .bound_first(8'd0), .bound_final(8'd255), .end_voids(1'b0),
            .found(odd_found[b]), .first(odd_first[b]), .final_code(odd_final[b]), .at_end(odd_at_end[b]),
            .open_run(), .open_start(), .low_now(), .reaches_end(), .closing(), .taking()
        );
    end

    // Byte run valid once no window of a bit that it counts is still open at the top code
    logic byte_run_valid;

    always_comb begin
        byte_run_valid = byte_found;
        for (int b = 0; b < 8; b++)
            if (found_bits[b] && open_at_end[b] && open_counted_at_end[b] && open_start_at_end[b] <= byte_final)
                byte_run_valid = 1'b0;
    end

    // Threshold of the measurement in flight
    logic [6:0] threshold;
    logic [7:0] raised;

    assign raised = 8'(vref_centre) + 8'(offset);

    always_comb
        if (!paired)
            threshold = sweeping_vref ? code[6:0] : vref_centre;
        else if (!threshold_low)
            threshold = raised > 8'd127 ? 7'd127 : raised[6:0];
        else
            threshold = vref_centre > 7'(offset) ? vref_centre - 7'(offset) : 7'd0;

    function automatic logic [8:0] centre_odd_next(input logic [2:0] b);
        centre_odd_next = 9'(odd_first[b]) + 9'(odd_final[b]);
    endfunction

    // Rounded half-code differences
    function automatic logic signed [9:0] half_round(input logic signed [10:0] twice);
        logic signed [10:0] sum;
        sum        = twice + 11'sd1;
        half_round = 10'(sum >>> 1);
    endfunction

    function automatic logic [8:0] clamp_half(input logic signed [10:0] value);
        if (value < 0)        clamp_half = 9'd0;
        else if (value > 510) clamp_half = 9'd510;
        else                  clamp_half = 9'(value);
    endfunction

    function automatic logic [5:0] clip_deskew(input logic signed [9:0] value);
        if (value < 0)       clip_deskew = 6'd0;
        else if (value > 63) clip_deskew = 6'd63;
        else                 clip_deskew = 6'(value);
    endfunction

    function automatic logic [3:0] clip_duty(input logic signed [9:0] value);
        if (value < 0)       clip_duty = 4'd0;
        else if (value > 15) clip_duty = 4'd15;
        else                 clip_duty = 4'(value);
    endfunction

    // Deskew and duty from the run centres, and the duty after its correction
    logic signed [9:0] wanted_deskew [8];
    logic signed [9:0] wanted_duty [8];
    logic signed [9:0] corrected_duty [8];

    always_comb
        for (int b = 0; b < 8; b++) begin
            wanted_deskew[b]  = 10'sd32 + half_round(11'(centre_even[b]) - 11'({centre, 1'b0}));
            wanted_duty[b]    = 10'sd8 + half_round(11'(centre_odd_next(3'(b))) - 11'(centre_even[b]));
            corrected_duty[b] = $signed({6'd0, duty_code[b]}) +
                                half_round(11'(9'(odd_first[b]) + 9'(odd_final[b]))
                                           - 11'(9'(even_first[b]) + 9'(even_final[b])));
        end

    assign counted_here    = (byte_pass && !byte_found) ? counted : '0;

    assign busy            = state != IDLE;
    assign measure_request = state == SET;
    assign tracker_step    = state == FEED;

    always_comb
        case (purpose)
            PLAIN, VREF_SWEEP, OFFSET: stage = STAGE_CENTRING;
            FINAL_VREF:                stage = STAGE_VREF;
            default:                   stage = STAGE_DESKEW;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            purpose        <= PLAIN;
            code           <= '0;
            threshold_low  <= 1'b0;
            vref_centre    <= '0;
            offset         <= '0;
            growing_by_two <= 1'b1;
            have_good      <= 1'b0;
            good_first     <= '0;
            good_final     <= '0;
            centre         <= '0;
            live           <= '0;
            ever_passed    <= '0;
            plain_first    <= '0;
            plain_final    <= '0;
            pass_even      <= '0;
            pass_odd       <= '0;
            counted        <= '0;
            run_bits       <= '0;
            found_bits     <= '0;
            byte_pass      <= 1'b0;
            open_at_end    <= '0;
            open_counted_at_end <= '0;
            window_counted <= '0;
            tracker_clear  <= 1'b0;
            finished       <= 1'b0;
            failed         <= 1'b0;
            strobe         <= '0;
            vref           <= 7'd32;
            offset_used    <= '0;
            dead           <= '0;
            clipped        <= '0;
            edge_flag      <= '0;
            phase_flag     <= '0;
            duty_clipped   <= '0;
            timing_error   <= 1'b0;
            fallback       <= 1'b0;
            vref_error     <= 1'b0;
            for (int b = 0; b < 8; b++) begin
                centre_even[b]       <= '0;
                predicted[b]         <= '0;
                deskew_code[b]       <= 6'd32;
                duty_code[b]         <= 4'd8;
                open_start_at_end[b] <= '0;
            end
        end else if (abort) begin
            state         <= IDLE;
            tracker_clear <= 1'b0;
            finished      <= 1'b0;
            failed        <= 1'b0;
            strobe        <= '0;
            vref          <= vref_start;
            for (int b = 0; b < 8; b++) begin
                deskew_code[b] <= 6'd32;
                duty_code[b]   <= 4'd8;
            end
        end else begin
            finished      <= 1'b0;
            failed        <= 1'b0;
            tracker_clear <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        purpose        <= PLAIN;
                        code           <= '0;
                        threshold_low  <= 1'b0;
                        vref_centre    <= vref_start;
                        offset         <= '0;
                        growing_by_two <= 1'b1;
                        have_good      <= 1'b0;
                        ever_passed    <= '0;
                        live           <= '0;
                        run_bits       <= '0;
                        found_bits     <= '0;
                        strobe         <= '0;
                        vref           <= vref_start;
                        offset_used    <= '0;
                        dead           <= '0;
                        clipped        <= '0;
                        edge_flag      <= '0;
                        phase_flag     <= '0;
                        duty_clipped   <= '0;
                        timing_error   <= 1'b0;
                        fallback       <= 1'b0;
                        vref_error     <= 1'b0;
                        tracker_clear  <= 1'b1;
                        for (int b = 0; b < 8; b++) begin
                            deskew_code[b] <= 6'd32;
                            duty_code[b]   <= 4'd8;
                        end
                        state <= SETTLE;
                    end

                // Point the codes at the measurement and ask for it
                SETTLE: begin
                    if (purpose == PHASE) begin
                        strobe <= centre;
                        vref   <= vref_centre;
                    end else if (sweeping_vref) begin
                        strobe <= centre;
                        vref   <= threshold;
                    end else begin
                        strobe <= code;
                        vref   <= threshold;
                    end
                    state <= SET;
                end
                SET:
                    state <= WAIT;

                WAIT:
                    if (measure_done) begin
                        pass_even <= measured_even & (threshold_low ? pass_even : 8'hff);
                        pass_odd  <= measured_odd & (threshold_low ? pass_odd : 8'hff);
                        byte_pass <= purpose == FINAL_VREF ? required_pass : byte_pass_now;
                        counted   <= counted_now;
                        if (purpose == PHASE) begin
                            for (int b = 0; b < 8; b++)
                                phase_flag[b] <= live[b] &&
                                    !(byte_phase_found && locked[b] && phase_of[b] == byte_phase);
                            purpose     <= FINAL_VREF;
                            code        <= '0;
                            tracker_clear <= 1'b1;
                            state       <= SETTLE;
                        end else if (paired && !threshold_low) begin
                            threshold_low <= 1'b1;
                            state         <= SETTLE;
                        end else begin
                            threshold_low <= 1'b0;
                            state         <= FEED;
                        end
                    end

                // Trackers take this code; keep the bit windows still open at the top code
                FEED: begin
                    if (purpose == PLAIN)
                        ever_passed <= ever_passed | bit_pass;
                    if (byte_closing)
                        run_bits <= '0;
                    else if (byte_pass)
                        run_bits <= run_bits | counted;
                    if (byte_taking)
                        found_bits <= run_bits | (byte_pass ? counted : '0);
                    for (int b = 0; b < 8; b++)
                        if (window_input[b])
                            window_counted[b] <= (window_open[b] && window_counted[b]) || counted_here[b];
                    if (last_step) begin
                        for (int b = 0; b < 8; b++) begin
                            open_at_end[b]         <= window_reaches_end[b];
                            open_start_at_end[b]   <= window_open[b] ? window_start[b] : code;
                            open_counted_at_end[b] <= (window_open[b] && window_counted[b]) || counted_here[b];
                        end
                        state <= FINISH;
                    end else begin
                        code  <= code + 1'b1;
                        state <= SETTLE;
                    end
                end

                // What each sweep leaves behind
                FINISH: begin
                    code          <= '0;
                    tracker_clear <= 1'b1;
                    run_bits      <= '0;
                    found_bits    <= '0;
                    state         <= SETTLE;
                    case (purpose)
                        PLAIN: begin
                            dead <= ~ever_passed;
                            live <= ever_passed;
                            if (!byte_run_valid) begin
                                timing_error <= 1'b1;
                                strobe       <= '0;
                                vref         <= vref_start;
                                failed       <= 1'b1;
                                state        <= IDLE;
                            end else begin
                                centre      <= 8'((9'(byte_first) + 9'(byte_final)) >> 1);
                                plain_first <= byte_first;
                                plain_final <= byte_final;
                                purpose     <= VREF_SWEEP;
                            end
                        end
                        VREF_SWEEP:
                            if (!byte_found) begin
                                vref_error <= 1'b1;
                                fallback   <= 1'b1;
                                purpose    <= EVEN;
                            end else begin
                                vref_centre <= 7'((8'(byte_first) + 8'(byte_final)) >> 1);
                                offset      <= threshold_offset;
                                purpose     <= OFFSET;
                            end
                        OFFSET:
                            if (byte_run_valid) begin
                                have_good   <= 1'b1;
                                good_first  <= byte_first;
                                good_final  <= byte_final;
                                offset_used <= offset;
                                if (growing_by_two && 8'(vref_centre) + 8'(offset) + 8'd2 <= 8'd127 &&
                                    8'(vref_centre) >= 8'(offset) + 8'd2) begin
                                    offset <= offset + 6'd2;
                                end else if (growing_by_two && 8'(vref_centre) + 8'(offset) + 8'd1 <= 8'd127 &&
                                             8'(vref_centre) >= 8'(offset) + 8'd1) begin
                                    // a step of two would leave the ladder, so the last step is one code
                                    offset         <= offset + 6'd1;
                                    growing_by_two <= 1'b0;
                                end else begin
                                    centre  <= 8'((9'(byte_first) + 9'(byte_final)) >> 1);
                                    purpose <= EVEN;
                                end
                            end else if (growing_by_two && have_good && offset - 6'd1 > offset_used) begin
                                offset         <= offset - 6'd1;
                                growing_by_two <= 1'b0;
                            end else begin
                                if (have_good) begin
                                    offset <= offset_used;
                                    centre <= 8'((9'(good_first) + 9'(good_final)) >> 1);
                                end else begin
                                    offset   <= '0;
                                    fallback <= 1'b1;
                                end
                                purpose <= EVEN;
                            end
                        EVEN: begin
                            for (int b = 0; b < 8; b++) begin
                                centre_even[b] <= 9'(even_first[b]) + 9'(even_final[b]);
                                edge_flag[b]   <= live[b] && even_found[b] && even_at_end[b];
                            end
                            purpose <= ODD;
                        end
                        ODD: begin
                            strobe <= centre;
                            for (int b = 0; b < 8; b++) begin
                                if (live[b] && even_found[b] && odd_found[b]) begin
                                    deskew_code[b]  <= clip_deskew(wanted_deskew[b]);
                                    duty_code[b]    <= clip_duty(wanted_duty[b]);
                                    clipped[b]      <= wanted_deskew[b] < 0 || wanted_deskew[b] > 63;
                                    duty_clipped[b] <= wanted_duty[b] < 0 || wanted_duty[b] > 15;
                                    predicted[b]    <= clamp_half(11'(centre_even[b]) + 11'd64
                                                       - 11'({clip_deskew(wanted_deskew[b]), 1'b0}));
                                    edge_flag[b]    <= edge_flag[b] || odd_at_end[b];
                                end else begin
                                    predicted[b] <= {centre, 1'b0};
                                end
                            end
                            purpose <= CHECK;
                        end
                        CHECK: begin
                            for (int b = 0; b < 8; b++)
                                if (live[b] && even_found[b] && odd_found[b]) begin
                                    duty_code[b]    <= clip_duty(corrected_duty[b]);
                                    duty_clipped[b] <= duty_clipped[b] || corrected_duty[b] < 0 || corrected_duty[b] > 15;
                                end
                            purpose <= PHASE;
                        end
                        FINAL_VREF: begin
                            strobe <= centre;
                            if (byte_found)
                                vref <= 7'((8'(byte_first) + 8'(byte_final)) >> 1);
                            else begin
                                vref       <= vref_centre;
                                vref_error <= 1'b1;
                            end
                            finished <= 1'b1;
                            state    <= IDLE;
                        end
                        default:
                            state <= IDLE;
                    endcase
                end
                default:
                    state <= IDLE;
            endcase
        end

endmodule
