// figtoa_sweep_cosim: bench stimulus for the threshold bench's code sweep (R5).
// On the first clock at which `go` is high it raises override and puts code 0
// on code_in for HOLD clocks, then codes FIRST, FIRST + 1, ..., FIRST + COUNT - 1
// for HOLD clocks each, then drops override. One vector in, one out (d_cosim):
//   in_vec  = {clk, go}
//   out_vec = {override, code_in[5:0]}
`timescale 1ns/1ps
module figtoa_sweep_cosim #(
    parameter int FIRST = 18,
    parameter int COUNT = 13,
    parameter int HOLD  = 2
) (
    input  logic [1:0] in_vec,
    output logic [6:0] out_vec
);
    logic clk, go;
    assign clk = in_vec[1];
    assign go  = in_vec[0];

    logic       ovr = 1'b0;
    logic       ended = 1'b0;
    logic [5:0] code = 6'd0;
    int         step = 0;      // codes of the sweep already put out
    int         held = 0;

    always_ff @(posedge clk) begin
        if (go && !ended) begin
            if (!ovr) begin
                ovr  <= 1'b1;          // first clock: code 0 under override
                held <= 0;
                code <= 6'd0;
            end else if (held == HOLD - 1) begin
                held <= 0;
                if (step == COUNT) begin
                    ovr   <= 1'b0;
                    ended <= 1'b1;
                    code  <= 6'd0;
                end else begin
                    code <= 6'(FIRST + step);
                    step <= step + 1;
                end
            end else held <= held + 1;
        end
    end
    assign out_vec = {ovr, code};
endmodule
