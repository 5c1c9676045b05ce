// Passing runs of one sweep, one code a step.
// Failed gaps of up to two codes inside a run are bridged, and a run closes at the third failing code or at
// the last code of the sweep. A closed run is ignored when it is shorter than the minimum, when it was marked
// as touched, when it misses the codes from bound_first to bound_final, or, with end_voids, when it starts at
// code 0 or is still open at the last code. Of the rest the tracker keeps the earliest, the longest or the one
// nearest a reference given in half codes, as the mode asks.
module run_tracker #(parameter int CODE_BITS = 8) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clear,
    input  logic                 step,
    input  logic [CODE_BITS-1:0] code,
    input  logic                 last,
    input  logic                 pass,
    input  logic                 touch,
    input  logic [1:0]           mode,
    input  logic [CODE_BITS-1:0] minimum,
    input  logic [CODE_BITS:0]   reference,
    input  logic [CODE_BITS-1:0] bound_first,
    input  logic [CODE_BITS-1:0] bound_final,
    input  logic                 end_voids,
    output logic                 found,
    output logic [CODE_BITS-1:0] first,
    output logic [CODE_BITS-1:0] final_code,
    output logic                 at_end,
    output logic                 open_run,
    output logic [CODE_BITS-1:0] open_start,
    output logic                 low_now,
    output logic                 reaches_end,
    output logic                 closing,
    output logic                 taking
);
    localparam logic [1:0] EARLIEST = 2'd0, LONGEST = 2'd1, NEAREST = 2'd2;

    logic                 in_run;
    logic                 touched;
    logic [1:0]           gap;
    logic [CODE_BITS-1:0] start;
    logic [CODE_BITS-1:0] last_pass;
    logic [CODE_BITS:0]   best_distance;

    // Candidate run closing at this step
    logic [CODE_BITS-1:0] close_start;
    logic [CODE_BITS-1:0] close_end;
    logic                 close_touched;
    logic [CODE_BITS:0]   length;
    logic [CODE_BITS:0]   best_length;
    logic [CODE_BITS:0]   distance;
    logic                 close_at_end;
    logic                 better;

    assign open_run    = in_run;
    assign open_start  = start;
    assign low_now     = pass && (in_run ? start == '0 : code == '0);
    assign reaches_end = pass || (in_run && gap != 2'd2);
    assign taking      = closing && better;

    always_comb begin
        closing       = 1'b0;
        close_start   = in_run ? start : code;
        close_end     = pass ? code : last_pass;
        close_touched = touched || touch;
        if (in_run || pass)
            closing = last || (!pass && gap == 2'd2);
        close_at_end = close_start == '0 || (last && reaches_end);
        length      = {1'b0, close_end} - {1'b0, close_start} + 1'b1;
        best_length = {1'b0, final_code} - {1'b0, first} + 1'b1;

        if (reference < {close_start, 1'b0})
            distance = {close_start, 1'b0} - reference;
        else if (reference > {close_end, 1'b0})
            distance = reference - {close_end, 1'b0};
        else
            distance = '0;

        case (mode)
            EARLIEST: better = !found;
            LONGEST:  better = !found || length > best_length;
            NEAREST:  better = !found || distance < best_distance;
            default:  better = 1'b0;
        endcase
        if (close_touched || length < {1'b0, minimum} || close_start > bound_final || close_end < bound_first ||
            (end_voids && close_at_end))
            better = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            in_run        <= 1'b0;
            touched       <= 1'b0;
            gap           <= '0;
            start         <= '0;
            last_pass     <= '0;
            found         <= 1'b0;
            first         <= '0;
            final_code    <= '0;
            at_end        <= 1'b0;
            best_distance <= '0;
        end else if (clear) begin
            in_run  <= 1'b0;
            touched <= 1'b0;
            gap     <= '0;
            found   <= 1'b0;
            at_end  <= 1'b0;
        end else if (step) begin
            if (closing) begin
                in_run  <= 1'b0;
                touched <= 1'b0;
                gap     <= '0;
                if (better) begin
                    found         <= 1'b1;
                    first         <= close_start;
                    final_code    <= close_end;
                    at_end        <= close_at_end;
                    best_distance <= distance;
                end
            end else if (pass) begin
                if (!in_run) begin
                    start   <= code;
                    touched <= touch;
                end else begin
                    touched <= touched || touch;
                end
                in_run    <= 1'b1;
                last_pass <= code;
                gap       <= '0;
            end else if (in_run) begin
                gap <= gap + 1'b1;
            end
        end
endmodule
