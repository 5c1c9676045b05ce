// Reset test: every output of byte_top must be 0 or 1 during and after reset, with rxclk still, and every
// code on the lane ports must read its reset value
`timescale 1ns / 1ps
module reset_test;
    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         rxclk = 1'b0;
    logic [63:0]  rxd = '0;
    logic         dqs_level = 1'b0;
    logic         reg_write = 1'b0;
    logic [7:0]   reg_address = '0;
    logic [15:0]  reg_write_data = '0;

    logic [15:0]  reg_read_data;
    logic         training_done, training_error, burst_request, scan_valid;
    logic [127:0] words;
    logic [5:0]   scan_deskew;
    logic [6:0]   scan_vref;
    logic [10:0]  scan_errors;
    logic [39:0]  strobe_e, trim_e, trim_o, trim_s;
    logic [31:0]  strobe_o, duty;
    logic [63:0]  strobe_f, deskew_f;
    logic [23:0]  deskew_e;
    logic [15:0]  deskew_o;
    logic [55:0]  vref;
    logic [7:0]   odt_en, cal_dq, cal_dqs, div_rst;

    byte_top dut (.*);

    localparam int OUTPUT_BITS = 16 + 3 + 128 + 1 + 6 + 7 + 11 + 40 + 32 + 64 + 24 + 16 + 64 + 32 + 40 * 3 + 56 + 8 * 4;

    wire [OUTPUT_BITS-1:0] outputs = {reg_read_data, training_done, training_error, scan_valid, words, burst_request,
                                      scan_deskew, scan_vref, scan_errors, strobe_e, strobe_o, strobe_f, deskew_e,
                                      deskew_o, deskew_f, duty, trim_e, trim_o, trim_s, vref, odt_en, cal_dq,
                                      cal_dqs, div_rst};

    always #5 clk = ~clk;

    int unknown = 0;
    int wrong_codes = 0;

    // Reset codes on one lane's ports: strobe 0 (even tree tap 0, odd tree tap 1, weight 0), deskew 32 (taps 4
    // and 5, leaf 2 of each tree in Gray code), duty 8, trims 16, vref 32, calibration off, divider held
    localparam int LANE_BITS = 5 + 4 + 8 + 3 + 2 + 8 + 4 + 5 + 5 + 5 + 7 + 4;
    localparam logic [LANE_BITS-1:0] LANE_RESET = {5'b00000, 4'b0000, 8'h00, 3'b011, 2'b11, 8'h00, 4'b1000,
                                                    5'b10000, 5'b10000, 5'b10000, 7'b0100000,
                                                    1'b0, 1'b0, 1'b0, 1'b1};

    function automatic logic [LANE_BITS-1:0] lane_codes(input int b);
        lane_codes = {strobe_e[b*5 +: 5], strobe_o[b*4 +: 4], strobe_f[b*8 +: 8], deskew_e[b*3 +: 3],
                      deskew_o[b*2 +: 2], deskew_f[b*8 +: 8], duty[b*4 +: 4], trim_e[b*5 +: 5], trim_o[b*5 +: 5],
                      trim_s[b*5 +: 5], vref[b*7 +: 7], odt_en[b], cal_dq[b], cal_dqs[b], div_rst[b]};
    endfunction

    task automatic compare_codes();
        logic [LANE_BITS-1:0] lane;
        for (int b = 0; b < 8; b++) begin
            lane = lane_codes(b);
            for (int i = 0; i < LANE_BITS; i++)
                if (lane[i] !== LANE_RESET[i])
                    wrong_codes++;
        end
    endtask

    task automatic count_unknown();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
    endtask

    initial begin
        // In reset, then released with the strobe idle
        #2 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 count_unknown();
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1 count_unknown();
        compare_codes();
        $display("reset_unknown_bits = %0d", unknown);
        $display("reset_bits_checked = %0d", OUTPUT_BITS);
        $display("reset_code_bits_wrong = %0d", wrong_codes);
        $finish;
    end
endmodule
