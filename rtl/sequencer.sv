// Training sequence, time-outs and the measurement service, on the controller clock.
// Calibration, timing training and the eye scan ask for measurements; the sequencer walks every code towards
// its target one step a cycle while the strobe is idle, releases the divider, requests a read burst and waits
// for the counts from rxclk. A phase that outlasts its time-out, or a burst in which the strobe never
// toggles, aborts the sequence with the codes back at their reset values.
module sequencer (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start_training,
    input  logic         start_scan,
    input  logic [15:0]  timeout_limit,
    output logic [2:0]   phase,
    output logic         done,
    output logic         error,
    output logic         timeout,
    output logic         strobe_dead,
    output logic [31:0]  measurements,

    // Units
    output logic         calibration_start,
    input  logic         calibration_finished,
    input  logic         calibration_request,
    input  logic         calibration_dqs,
    output logic         timing_start,
    input  logic         timing_finished,
    input  logic         timing_failed,
    input  logic [1:0]   timing_stage,
    input  logic         timing_request,
    output logic         scan_start_pulse,
    input  logic         scan_finished,
    input  logic         scan_request,
    output logic         abort,
    output logic         measure_done,

    // Code targets
    input  logic         target_cal_dq,
    input  logic         target_cal_dqs,
    input  logic [39:0]  target_trim_even,
    input  logic [39:0]  target_trim_odd,
    input  logic [4:0]   target_trim_dqs,
    input  logic [7:0]   target_strobe,
    input  logic [6:0]   target_vref,
    input  logic [47:0]  target_deskew,
    input  logic [31:0]  target_duty,

    // Codes on the lanes
    output logic         cal_dq,
    output logic         cal_dqs,
    output logic [39:0]  trim_even,
    output logic [39:0]  trim_odd,
    output logic [4:0]   trim_dqs,
    output logic [7:0]   strobe,
    output logic [6:0]   vref,
    output logic [47:0]  deskew,
    output logic [31:0]  duty,
    output logic         div_rst,
    output logic         burst_request,

    // Crossing from rxclk
    output logic         request_toggle,
    output logic [6:0]   words,
    input  logic         acknowledge_toggle,
    input  logic         heartbeat,
    input  logic         dqs_level,
    input  logic [7:0]   rx_locked,
    input  logic [55:0]  rx_phase,
    input  logic [79:0]  rx_errors_even,
    input  logic [79:0]  rx_errors_odd,
    input  logic [79:0]  rx_ones_even,
    input  logic [79:0]  rx_ones_odd,
    output logic [7:0]   locked,
    output logic [55:0]  phase_of_bits,
    output logic [79:0]  errors_even,
    output logic [79:0]  errors_odd,
    output logic [79:0]  ones_even,
    output logic [79:0]  ones_odd,
    output logic [6:0]   dqs_ones
);
    localparam logic [2:0] PHASE_IDLE = 3'd0, PHASE_CALIBRATION = 3'd1, PHASE_CENTRING = 3'd2,
                           PHASE_DESKEW = 3'd3, PHASE_VREF = 3'd4, PHASE_DONE = 3'd5, PHASE_ERROR = 3'd6,
                           PHASE_SCAN = 3'd7;
    localparam logic [7:0] STROBE_WAIT = 8'd255;
    localparam logic [3:0] QUIET_CYCLES = 4'd8;

    typedef enum logic [2:0] {M_IDLE, M_STEP, M_RELEASE, M_BURST, M_DRAIN, M_DQS_SETTLE, M_DQS_COUNT} measure_t;

    measure_t    measure_state;
    logic [2:0]  sequence_phase;
    logic [2:0]  last_phase;
    logic [27:0] watchdog;
    logic        watchdog_expired;
    logic        strobe_expired;
    logic        request_any;
    logic        request_dqs;
    logic        measuring_dqs;
    logic [7:0]  wait_count;
    logic [3:0]  quiet_count;
    logic        quiet;
    logic        heartbeat_sync;
    logic        heartbeat_seen;
    logic        acknowledge_sync;
    logic        acknowledge_seen;
    logic        dqs_sync;
    logic        at_target;

    synchronizer #(.WIDTH(3)) crossing (
        .clk(clk), .rst_n(rst_n), .in({heartbeat, acknowledge_toggle, dqs_level}),
        .out({heartbeat_sync, acknowledge_sync, dqs_sync})
    );

    assign request_any = calibration_request || timing_request || scan_request;
    assign request_dqs = calibration_request && calibration_dqs;

    // Phase seen from outside
    always_comb
        if (sequence_phase == PHASE_CENTRING)
            case (timing_stage)
                2'd2:    phase = PHASE_DESKEW;
                2'd3:    phase = PHASE_VREF;
                default: phase = PHASE_CENTRING;
            endcase
        else
            phase = sequence_phase;

    // Words a measurement counts: 64 decisions a slicer, 64 words, 1408 bits
    always_comb
        case (sequence_phase)
            PHASE_CALIBRATION: words = 7'd8;
            PHASE_SCAN:        words = 7'd88;
            default:           words = 7'd64;
        endcase

    // Strobe activity
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            heartbeat_seen <= 1'b0;
            quiet_count    <= '0;
        end else begin
            heartbeat_seen <= heartbeat_sync;
            if (heartbeat_sync != heartbeat_seen || burst_request)
                quiet_count <= '0;
            else if (quiet_count != QUIET_CYCLES)
                quiet_count <= quiet_count + 1'b1;
        end
    assign quiet = quiet_count == QUIET_CYCLES;

    // Phase time-out, counted from the phase's start in units of 4096 cycles
    assign watchdog_expired = watchdog[27:12] >= timeout_limit;
    assign strobe_expired   = measure_state == M_BURST && wait_count == STROBE_WAIT;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sequence_phase    <= PHASE_IDLE;
            last_phase        <= PHASE_IDLE;
            watchdog          <= '0;
            done              <= 1'b0;
            error             <= 1'b0;
            timeout           <= 1'b0;
            strobe_dead       <= 1'b0;
            abort             <= 1'b0;
            calibration_start <= 1'b0;
            timing_start      <= 1'b0;
            scan_start_pulse  <= 1'b0;
        end else begin
            calibration_start <= 1'b0;
            timing_start      <= 1'b0;
            scan_start_pulse  <= 1'b0;
            abort             <= 1'b0;
            last_phase        <= phase;
            if (phase != last_phase)
                watchdog <= '0;
            else if (sequence_phase != PHASE_IDLE && sequence_phase != PHASE_DONE && sequence_phase != PHASE_ERROR)
                watchdog <= watchdog + 1'b1;

            if ((watchdog_expired || strobe_expired) && sequence_phase != PHASE_IDLE &&
                sequence_phase != PHASE_DONE && sequence_phase != PHASE_ERROR) begin
                abort          <= 1'b1;
                timeout        <= 1'b1;
                strobe_dead    <= strobe_expired;
                error          <= 1'b1;
                sequence_phase <= PHASE_ERROR;
            end else
                case (sequence_phase)
                    PHASE_IDLE, PHASE_DONE, PHASE_ERROR:
                        if (start_training) begin
                            done              <= 1'b0;
                            error             <= 1'b0;
                            timeout           <= 1'b0;
                            strobe_dead       <= 1'b0;
                            calibration_start <= 1'b1;
                            sequence_phase    <= PHASE_CALIBRATION;
                        end else if (start_scan && sequence_phase == PHASE_DONE) begin
                            scan_start_pulse <= 1'b1;
                            sequence_phase   <= PHASE_SCAN;
                        end
                    PHASE_CALIBRATION:
                        if (calibration_finished) begin
                            timing_start   <= 1'b1;
                            sequence_phase <= PHASE_CENTRING;
                        end
                    PHASE_CENTRING:
                        if (timing_failed) begin
                            error          <= 1'b1;
                            sequence_phase <= PHASE_ERROR;
                        end else if (timing_finished) begin
                            done           <= 1'b1;
                            sequence_phase <= PHASE_DONE;
                        end
                    PHASE_SCAN:
                        if (scan_finished)
                            sequence_phase <= PHASE_DONE;
                    default:
                        sequence_phase <= PHASE_ERROR;
                endcase
        end

    // Codes walk one step a cycle, only while the strobe is idle
    function automatic logic [7:0] toward(input logic [7:0] applied, input logic [7:0] target);
        if (applied < target)      toward = applied + 1'b1;
        else if (applied > target) toward = applied - 1'b1;
        else                       toward = applied;
    endfunction

    always_comb begin
        at_target = cal_dq == target_cal_dq && cal_dqs == target_cal_dqs && trim_dqs == target_trim_dqs &&
                    trim_even == target_trim_even && trim_odd == target_trim_odd && strobe == target_strobe &&
                    vref == target_vref && deskew == target_deskew && duty == target_duty;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_dq    <= 1'b0;
            cal_dqs   <= 1'b0;
            trim_dqs  <= 5'd16;
            strobe    <= '0;
            vref      <= 7'd32;
            for (int b = 0; b < 8; b++) begin
                trim_even[b*5 +: 5] <= 5'd16;
                trim_odd[b*5 +: 5]  <= 5'd16;
                deskew[b*6 +: 6]    <= 6'd32;
                duty[b*4 +: 4]      <= 4'd8;
            end
        end else if (quiet && (measure_state == M_IDLE || measure_state == M_STEP)) begin
            cal_dq   <= target_cal_dq;
            cal_dqs  <= target_cal_dqs;
            trim_dqs <= 5'(toward(8'(trim_dqs), 8'(target_trim_dqs)));
            strobe   <= toward(strobe, target_strobe);
            vref     <= 7'(toward(8'(vref), 8'(target_vref)));
            for (int b = 0; b < 8; b++) begin
                trim_even[b*5 +: 5] <= 5'(toward(8'(trim_even[b*5 +: 5]), 8'(target_trim_even[b*5 +: 5])));
                trim_odd[b*5 +: 5]  <= 5'(toward(8'(trim_odd[b*5 +: 5]), 8'(target_trim_odd[b*5 +: 5])));
                deskew[b*6 +: 6]    <= 6'(toward(8'(deskew[b*6 +: 6]), 8'(target_deskew[b*6 +: 6])));
                duty[b*4 +: 4]      <= 4'(toward(8'(duty[b*4 +: 4]), 8'(target_duty[b*4 +: 4])));
            end
        end

    // Measurement service
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            measure_state    <= M_IDLE;
            measure_done     <= 1'b0;
            measuring_dqs    <= 1'b0;
            div_rst          <= 1'b1;
            burst_request    <= 1'b0;
            request_toggle   <= 1'b0;
            acknowledge_seen <= 1'b0;
            wait_count       <= '0;
            dqs_ones         <= '0;
            measurements     <= '0;
            locked           <= '0;
            phase_of_bits    <= '0;
            errors_even      <= '0;
            errors_odd       <= '0;
            ones_even        <= '0;
            ones_odd         <= '0;
        end else begin
            measure_done <= 1'b0;
            case (measure_state)
                M_IDLE:
                    if (request_any && !abort) begin
                        measuring_dqs <= request_dqs;
                        measure_state <= M_STEP;
                    end
                M_STEP:
                    if (abort)
                        measure_state <= M_IDLE;
                    else if (quiet && at_target) begin
                        wait_count <= '0;
                        if (measuring_dqs)
                            measure_state <= M_DQS_SETTLE;
                        else
                            measure_state <= M_RELEASE;
                    end

                // Divider released while the strobe is idle, then the burst
                M_RELEASE: begin
                    div_rst    <= 1'b0;
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == 8'd2) begin
                        burst_request  <= 1'b1;
                        request_toggle <= ~request_toggle;
                        wait_count     <= '0;
                        measure_state  <= M_BURST;
                    end
                end
                M_BURST:
                    if (abort || strobe_expired) begin
                        burst_request <= 1'b0;
                        measure_state <= M_DRAIN;
                    end else if (acknowledge_sync != acknowledge_seen) begin
                        acknowledge_seen <= acknowledge_sync;
                        burst_request    <= 1'b0;
                        locked           <= rx_locked;
                        phase_of_bits    <= rx_phase;
                        errors_even      <= rx_errors_even;
                        errors_odd       <= rx_errors_odd;
                        ones_even        <= rx_ones_even;
                        ones_odd         <= rx_ones_odd;
                        measure_state    <= M_DRAIN;
                    end else if (heartbeat_sync != heartbeat_seen)
                        wait_count <= '0;
                    else
                        wait_count <= wait_count + 1'b1;
                M_DRAIN:
                    if (quiet) begin
                        div_rst       <= 1'b1;
                        measure_done  <= sequence_phase != PHASE_ERROR;
                        measurements  <= measurements + 1'b1;
                        measure_state <= M_IDLE;
                    end

                // DQS receiver: count dqs_level on this clock with the divider held
                M_DQS_SETTLE: begin
                    wait_count <= wait_count + 1'b1;
                    dqs_ones   <= '0;
                    if (abort)
                        measure_state <= M_IDLE;
                    else if (wait_count == 8'd15) begin
                        wait_count    <= '0;
                        measure_state <= M_DQS_COUNT;
                    end
                end
                M_DQS_COUNT: begin
                    wait_count <= wait_count + 1'b1;
                    dqs_ones   <= dqs_ones + 7'(dqs_sync);
                    if (abort)
                        measure_state <= M_IDLE;
                    else if (wait_count == 8'd63) begin
                        measure_done  <= 1'b1;
                        measurements  <= measurements + 1'b1;
                        measure_state <= M_IDLE;
                    end
                end
                default:
                    measure_state <= M_IDLE;
            endcase
        end
endmodule
