// Register port on the controller clock: controls, training settings, codes, flags and counts
module registers (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         write,
    input  logic [7:0]   address,
    input  logic [15:0]  write_data,
    output logic [15:0]  read_data,

    // Controls and settings
    output logic         start_training,
    output logic         start_scan,
    output logic         odt_enable,
    output logic [6:0]   vref_start,
    output logic [5:0]   threshold_offset,
    output logic [15:0]  timeout_limit,
    output logic [2:0]   scan_bit,
    output logic         write_refused,

    // Status
    input  logic [2:0]   phase,
    input  logic         busy,
    input  logic         done,
    input  logic         error,
    input  logic         timeout,
    input  logic         strobe_dead,
    input  logic [31:0]  measurements,

    // Results
    input  logic [7:0]   strobe,
    input  logic [6:0]   vref,
    input  logic [5:0]   offset_used,
    input  logic [47:0]  deskew,
    input  logic [31:0]  duty,
    input  logic [39:0]  trim_even,
    input  logic [39:0]  trim_odd,
    input  logic [4:0]   trim_dqs,
    input  logic [15:0]  flag_even,
    input  logic [15:0]  flag_odd,
    input  logic [1:0]   flag_dqs,
    input  logic [7:0]   dead,
    input  logic [7:0]   clipped,
    input  logic [7:0]   edge_flag,
    input  logic [7:0]   phase_flag,
    input  logic [7:0]   duty_clipped,
    input  logic         timing_error,
    input  logic         fallback,
    input  logic         vref_error
);
    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, VREF_START = 8'h02, THRESHOLD_OFFSET = 8'h03,
                           TIMEOUT = 8'h04, SCAN_BIT = 8'h05, STROBE = 8'h08, VREF = 8'h09, TRIM_DQS = 8'h0a,
                           TRAINING_FLAGS = 8'h0b, MEASUREMENTS_LOW = 8'h0c, MEASUREMENTS_HIGH = 8'h0d;

    logic       accepted;
    logic [2:0] bit_index;

    // A value out of range, a zero time-out or a write while training runs is refused and flagged
    always_comb begin
        accepted = 1'b0;
        case (address)
            CONTROL:          accepted = write_data[15:4] == '0;
            VREF_START:       accepted = !busy && write_data <= 16'd127;
            THRESHOLD_OFFSET: accepted = !busy && write_data >= 16'd1 && write_data <= 16'd31;
            TIMEOUT:          accepted = !busy && write_data != '0;
            SCAN_BIT:         accepted = !busy && write_data <= 16'd7;
            default:          accepted = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_training   <= 1'b0;
            start_scan       <= 1'b0;
            odt_enable       <= 1'b0;
            vref_start       <= 7'd32;
            threshold_offset <= 6'd2;
            timeout_limit    <= 16'd4096;
            scan_bit         <= '0;
            write_refused    <= 1'b0;
        end else begin
            start_training <= 1'b0;
            start_scan     <= 1'b0;
            if (write && !accepted)
                write_refused <= 1'b1;
            else if (write)
                case (address)
                    CONTROL: begin
                        start_training <= write_data[0] && !busy;
                        start_scan     <= write_data[1] && !busy;
                        odt_enable     <= write_data[2];
                        if (write_data[3])
                            write_refused <= 1'b0;
                    end
                    VREF_START:       vref_start       <= write_data[6:0];
                    THRESHOLD_OFFSET: threshold_offset <= write_data[5:0];
                    TIMEOUT:          timeout_limit    <= write_data;
                    SCAN_BIT:         scan_bit         <= write_data[2:0];
                    default:          ;
                endcase
        end

    // Read back
    assign bit_index = address[2:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            read_data <= '0;
        else if (address[7:3] == 5'b00010)
            read_data <= {1'b0, duty_clipped[bit_index], phase_flag[bit_index], edge_flag[bit_index],
                          clipped[bit_index], dead[bit_index], duty[bit_index*4 +: 4], deskew[bit_index*6 +: 6]};
        else if (address[7:3] == 5'b00011)
            read_data <= {1'b0, flag_odd[bit_index*2 +: 2], trim_odd[bit_index*5 +: 5],
                          1'b0, flag_even[bit_index*2 +: 2], trim_even[bit_index*5 +: 5]};
        else
            case (address)
                CONTROL:           read_data <= {13'd0, odt_enable, 2'd0};
                STATUS:            read_data <= {6'd0, write_refused, strobe_dead, timeout, error, done, busy,
                                                 1'b0, phase};
                VREF_START:        read_data <= {9'd0, vref_start};
                THRESHOLD_OFFSET:  read_data <= {10'd0, threshold_offset};
                TIMEOUT:           read_data <= timeout_limit;
                SCAN_BIT:          read_data <= {13'd0, scan_bit};
                STROBE:            read_data <= {8'd0, strobe};
                VREF:              read_data <= {9'd0, vref};
                TRIM_DQS:          read_data <= {9'd0, flag_dqs, trim_dqs};
                TRAINING_FLAGS:    read_data <= {4'd0, offset_used, 3'd0, vref_error, fallback, timing_error};
                MEASUREMENTS_LOW:  read_data <= measurements[15:0];
                MEASUREMENTS_HIGH: read_data <= measurements[31:16];
                default:           read_data <= '0;
            endcase
endmodule
