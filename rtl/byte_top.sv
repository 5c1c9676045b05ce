// Training logic for one byte: eight DQ lanes and their DQS.
// The sequencer, time-outs and register port run on the controller clock clk; gearboxes and checkers run on
// rxclk from the byte divider, and counts cross back by a toggle handshake with the counts held still.
// Codes reach the lanes as tree selects and interpolator weights, registered, and change only between bursts.
module byte_top (
    input  logic         clk,
    input  logic         rst_n,

    // Register port
    input  logic         reg_write,
    input  logic [7:0]   reg_address,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data,
    output logic         training_done,
    output logic         training_error,

    // From the lanes
    input  logic         rxclk,
    input  logic         dqs_level,
    input  logic [63:0]  rxd,

    // Words, 16 decisions a bit per rxclk cycle, bit 0 earliest
    output logic [127:0] words,

    // Read bursts for training
    output logic         burst_request,

    // Eye scan points
    output logic         scan_valid,
    output logic [5:0]   scan_deskew,
    output logic [6:0]   scan_vref,
    output logic [10:0]  scan_errors,

    // Lane ports, lane b in bits [b*W +: W]
    output logic [39:0]  strobe_e,
    output logic [31:0]  strobe_o,
    output logic [63:0]  strobe_f,
    output logic [23:0]  deskew_e,
    output logic [15:0]  deskew_o,
    output logic [63:0]  deskew_f,
    output logic [31:0]  duty,
    output logic [39:0]  trim_e,
    output logic [39:0]  trim_o,
    output logic [39:0]  trim_s,
    output logic [55:0]  vref,
    output logic [7:0]   odt_en,
    output logic [7:0]   cal_dq,
    output logic [7:0]   cal_dqs,
    output logic [7:0]   div_rst
);
    // Register port
    logic        start_training, start_scan, odt_enable;
    logic [6:0]  vref_start;
    logic [5:0]  threshold_offset;
    logic [15:0] timeout_limit;
    logic [2:0]  scan_bit;
    logic [2:0]  phase;
    logic        busy, error, timeout, strobe_dead;
    logic [31:0] measurements;

    // Units
    logic        calibration_start, calibration_finished, calibration_request, calibration_dqs;
    logic        timing_start, timing_finished, timing_failed, timing_request;
    logic [1:0]  timing_stage;
    logic        scan_start_pulse, scan_finished, scan_request, scan_busy;
    logic        abort, measure_done;

    // Targets and results
    logic        target_cal_dq, target_cal_dqs;
    logic [39:0] target_trim_even, target_trim_odd;
    logic [4:0]  target_trim_dqs;
    logic [15:0] flag_even, flag_odd;
    logic [1:0]  flag_dqs;
    logic [7:0]  trained_strobe;
    logic [6:0]  trained_vref;
    logic [47:0] trained_deskew;
    logic [31:0] trained_duty;
    logic [5:0]  offset_used;
    logic [7:0]  dead, clipped, edge_flag, phase_flag, duty_clipped;
    logic        timing_error, fallback, vref_error;
    logic [5:0]  scan_deskew_code;
    logic [6:0]  scan_vref_code;
    logic [6:0]  target_vref;
    logic [47:0] target_deskew;

    // Applied codes
    logic        applied_cal_dq, applied_cal_dqs, applied_div_rst;
    logic [39:0] applied_trim_even, applied_trim_odd;
    logic [4:0]  applied_trim_dqs;
    logic [7:0]  applied_strobe;
    logic [6:0]  applied_vref;
    logic [47:0] applied_deskew;
    logic [31:0] applied_duty;

    // Measurement results
    logic [7:0]  locked;
    logic [55:0] phase_of_bits;
    logic [79:0] errors_even, errors_odd, ones_even, ones_odd;
    logic [6:0]  dqs_ones;

    // rxclk side
    logic        rx_rst_n;
    logic        request_toggle, acknowledge_toggle, heartbeat;
    logic [6:0]  window_words;
    logic        checker_clear, checker_seed, checker_count;
    logic [7:0]  rx_locked;
    logic [55:0] rx_phase;
    logic [79:0] rx_errors_even, rx_errors_odd, rx_ones_even, rx_ones_odd;

    assign busy           = phase != 3'd0 && phase != 3'd5 && phase != 3'd6;
    assign training_error = error;

    registers register_file (
        .clk, .rst_n, .write(reg_write), .address(reg_address), .write_data(reg_write_data),
        .read_data(reg_read_data), .start_training, .start_scan, .odt_enable, .vref_start, .threshold_offset,
        .timeout_limit, .scan_bit, .write_refused(), .phase, .busy, .done(training_done), .error, .timeout,
        .strobe_dead, .measurements, .strobe(trained_strobe), .vref(trained_vref), .offset_used,
        .deskew(trained_deskew), .duty(trained_duty), .trim_even(target_trim_even), .trim_odd(target_trim_odd),
        .trim_dqs(target_trim_dqs), .flag_even, .flag_odd, .flag_dqs, .dead, .clipped, .edge_flag, .phase_flag,
        .duty_clipped, .timing_error, .fallback, .vref_error
    );

    sequencer control (
        .clk, .rst_n, .start_training, .start_scan, .timeout_limit, .phase, .done(training_done), .error,
        .timeout, .strobe_dead, .measurements,
        .calibration_start, .calibration_finished, .calibration_request, .calibration_dqs,
        .timing_start, .timing_finished, .timing_failed, .timing_stage, .timing_request,
        .scan_start_pulse, .scan_finished, .scan_request, .abort, .measure_done,
        .target_cal_dq, .target_cal_dqs, .target_trim_even, .target_trim_odd, .target_trim_dqs,
        .target_strobe(trained_strobe), .target_vref, .target_deskew, .target_duty(trained_duty),
        .cal_dq(applied_cal_dq), .cal_dqs(applied_cal_dqs), .trim_even(applied_trim_even),
        .trim_odd(applied_trim_odd), .trim_dqs(applied_trim_dqs), .strobe(applied_strobe), .vref(applied_vref),
        .deskew(applied_deskew), .duty(applied_duty), .div_rst(applied_div_rst), .burst_request,
        .request_toggle, .words(window_words), .acknowledge_toggle, .heartbeat, .dqs_level,
        .rx_locked, .rx_phase, .rx_errors_even, .rx_errors_odd, .rx_ones_even, .rx_ones_odd,
        .locked, .phase_of_bits, .errors_even, .errors_odd, .ones_even, .ones_odd, .dqs_ones
    );

    offset_calibration calibration (
        .clk, .rst_n, .start(calibration_start), .abort, .busy(), .finished(calibration_finished),
        .measure_request(calibration_request), .measure_dqs(calibration_dqs), .measure_done, .ones_even,
        .ones_odd, .dqs_ones, .cal_dq(target_cal_dq), .cal_dqs(target_cal_dqs), .trim_even(target_trim_even),
        .trim_odd(target_trim_odd), .trim_dqs(target_trim_dqs), .flag_even, .flag_odd, .flag_dqs
    );

    timing_training training (
        .clk, .rst_n, .start(timing_start), .abort, .vref_start, .threshold_offset, .busy(),
        .finished(timing_finished), .failed(timing_failed), .stage(timing_stage),
        .measure_request(timing_request), .measure_done, .locked, .phase(phase_of_bits), .errors_even,
        .errors_odd, .strobe(trained_strobe), .vref(trained_vref), .deskew(trained_deskew), .duty(trained_duty),
        .offset_used, .dead, .clipped, .edge_flag, .phase_flag, .duty_clipped, .timing_error, .fallback,
        .vref_error
    );

    eye_scan scan (
        .clk, .rst_n, .start(scan_start_pulse), .abort, .scan_bit, .busy(scan_busy), .finished(scan_finished),
        .measure_request(scan_request), .measure_done, .locked, .errors_even, .errors_odd,
        .deskew(scan_deskew_code), .vref(scan_vref_code), .point_valid(scan_valid), .point_deskew(scan_deskew),
        .point_vref(scan_vref), .point_errors(scan_errors)
    );

    // The scan takes over vref and its bit's deskew
    always_comb begin
        target_vref   = scan_busy ? scan_vref_code : trained_vref;
        target_deskew = trained_deskew;
        if (scan_busy)
            target_deskew[scan_bit*6 +: 6] = scan_deskew_code;
    end

    // Lane ports
    logic [4:0] strobe_even_gray;
    logic [3:0] strobe_odd_gray;
    logic [8:1] strobe_weight;

    tap_select #(.CODE_BITS(8), .EVEN_BITS(5), .ODD_BITS(4)) strobe_map (
        .code(applied_strobe), .even_gray(strobe_even_gray), .odd_gray(strobe_odd_gray), .weight(strobe_weight)
    );

    for (genvar b = 0; b < 8; b++) begin : lanes
        logic [2:0] deskew_even_gray;
        logic [1:0] deskew_odd_gray;
        logic [8:1] deskew_weight;

        tap_select #(.CODE_BITS(6), .EVEN_BITS(3), .ODD_BITS(2)) deskew_map (
            .code(applied_deskew[b*6 +: 6]), .even_gray(deskew_even_gray), .odd_gray(deskew_odd_gray),
            .weight(deskew_weight)
        );

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                strobe_e[b*5 +: 5] <= '0;
                strobe_o[b*4 +: 4] <= '0;
                strobe_f[b*8 +: 8] <= '0;
                deskew_e[b*3 +: 3] <= 3'b011;
                deskew_o[b*2 +: 2] <= 2'b11;
                deskew_f[b*8 +: 8] <= '0;
                duty[b*4 +: 4]     <= 4'd8;
                trim_e[b*5 +: 5]   <= 5'd16;
                trim_o[b*5 +: 5]   <= 5'd16;
                trim_s[b*5 +: 5]   <= 5'd16;
                vref[b*7 +: 7]     <= 7'd32;
                odt_en[b]          <= 1'b0;
                cal_dq[b]          <= 1'b0;
                cal_dqs[b]         <= 1'b0;
                div_rst[b]         <= 1'b1;
            end else begin
                strobe_e[b*5 +: 5] <= strobe_even_gray;
                strobe_o[b*4 +: 4] <= strobe_odd_gray;
                strobe_f[b*8 +: 8] <= strobe_weight;
                deskew_e[b*3 +: 3] <= deskew_even_gray;
                deskew_o[b*2 +: 2] <= deskew_odd_gray;
                deskew_f[b*8 +: 8] <= deskew_weight;
                duty[b*4 +: 4]     <= applied_duty[b*4 +: 4];
                trim_e[b*5 +: 5]   <= applied_trim_even[b*5 +: 5];
                trim_o[b*5 +: 5]   <= applied_trim_odd[b*5 +: 5];
                trim_s[b*5 +: 5]   <= applied_trim_dqs;
                vref[b*7 +: 7]     <= applied_vref;
                odt_en[b]          <= odt_enable;
                cal_dq[b]          <= applied_cal_dq;
                cal_dqs[b]         <= applied_cal_dqs;
                div_rst[b]         <= applied_div_rst;
            end
    end

    // rxclk side. The counts, and the word count sent the other way, are held still while the far side reads
    // them, so the flow treats paths between clk and rxclk as false paths; only the toggles, the heartbeat and
    // dqs_level cross through synchronizers.
    reset_synchronizer rx_reset (.clk(rxclk), .rst_n, .sync_rst_n(rx_rst_n));

    measurement window (
        .rxclk, .rst_n(rx_rst_n), .request_toggle, .words(window_words), .acknowledge_toggle, .heartbeat,
        .clear(checker_clear), .seed(checker_seed), .count(checker_count)
    );

    for (genvar b = 0; b < 8; b++) begin : bits
        gearbox capture (.rxclk, .rst_n(rx_rst_n), .rxd(rxd[b*8 +: 8]), .word(words[b*16 +: 16]));

        prbs_checker check (
            .rxclk, .rst_n(rx_rst_n), .word(words[b*16 +: 16]), .clear(checker_clear), .seed(checker_seed),
            .count(checker_count), .locked(rx_locked[b]), .phase(rx_phase[b*7 +: 7]),
            .errors_even(rx_errors_even[b*10 +: 10]), .errors_odd(rx_errors_odd[b*10 +: 10]),
            .ones_even(rx_ones_even[b*10 +: 10]), .ones_odd(rx_ones_odd[b*10 +: 10])
        );
    end
endmodule
