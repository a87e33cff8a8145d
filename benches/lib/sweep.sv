// Bench stimulus for the threshold bench's code sweep (R5), and the d_cosim
// top that runs it with the calibration logic in one Icarus image (ngspice
// loads one Icarus design per process, so the two share one d_cosim instance).
//
// figtoa_sweep: on the first clock at which `go` is high it takes `first`,
// raises override and puts code 0 on code_in for HOLD clocks, then codes
// first, first + 1, ..., first + COUNT - 1 for HOLD clocks each, then drops
// override for good.
`timescale 1ns/1ps
module figtoa_sweep #(
    parameter int COUNT = 13,
    parameter int HOLD  = 2
) (
    input  logic       clk,
    input  logic       go,
    input  logic [5:0] first,
    output logic       override,
    output logic [5:0] code_in
);
    logic [5:0] first_q = 6'd0;
    logic ended = 1'b0;
    int   step = 0;      // codes of the sweep already put out
    int   held = 0;

    initial begin
        override = 1'b0;
        code_in  = 6'd0;
    end

    always_ff @(posedge clk) begin
        if (go && !ended) begin
            if (!override) begin
                override <= 1'b1;      // first clock: code 0 under override
                held     <= 0;
                code_in  <= 6'd0;
                first_q  <= first;
            end else if (held == HOLD - 1) begin
                held <= 0;
                if (step == COUNT) begin
                    override <= 1'b0;
                    ended    <= 1'b1;
                    code_in  <= 6'd0;
                end else begin
                    code_in <= 6'(first_q + step);
                    step    <= step + 1;
                end
            end else held <= held + 1;
        end
    end
endmodule

// figtoa_cal_sweep_cosim: the logic with the benches' stimulus around it (the
// threshold and mismatch benches). When `go` rises after the search,
// figtoa_sweep (COUNT = 2*SPAN + 1) sweeps from the search's own toggle code
// less SPAN, c0 - SPAN = code - N3 - SPAN (floored at 1), so that the sweep
// brackets the toggle point wherever the search put it (c0 = 24 at every
// corner gives 18 to 30). While `fix` is high, override puts FIX on the DAC
// (the mismatch bench's untrimmed staircase): a multiplexer, so it holds with
// the clock stopped. One vector in, one out, most significant bit first:
//   in_vec  = {clk, rst_n, start, hit, go, fix}
//   out_vec = {done, err, code[5:0], override}
module figtoa_cal_sweep_cosim #(
    parameter int N3   = 15,     // the IP's default n3

    parameter int SPAN = 6,
    parameter int FIX  = 39
) (
    input  logic [5:0] in_vec,
    output logic [8:0] out_vec
);
    logic       sw_override, override;
    logic [5:0] sw_code, code_in, code, first;
    logic       done, err;

    // the search's code, less N3 and SPAN, floored at 1 (code 0 is the sweep's start)
    assign first = (code > 6'(N3 + SPAN)) ? 6'(code - N3 - SPAN) : 6'd1;

    figtoa_sweep #(.COUNT(2 * SPAN + 1)) u_sweep (
        .clk      (in_vec[5]),
        .go       (in_vec[1]),
        .first    (first),
        .override (sw_override),
        .code_in  (sw_code)
    );

    assign override = sw_override | in_vec[0];
    assign code_in  = in_vec[0] ? 6'(FIX) : sw_code;

    figtoa_cal u_cal (
        .clk      (in_vec[5]),
        .rst_n    (in_vec[4]),
        .start    (in_vec[3]),
        .hit      (in_vec[2]),
        .override (override),
        .code_in  (code_in),
        .n3       (6'(N3)),
        .code     (code),
        .done     (done),
        .err      (err)
    );

    assign out_vec = {done, err, code, override};
endmodule
