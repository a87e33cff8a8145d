// figtoa_cal_cosim: thin wrapper of figtoa_cal for ngspice's d_cosim (Icarus, ivlng),
// the logic as the IP's top ties it: n3 = N3 (15, the code count for 3 fC at
// typical; a chip's register bank above the IP may drive n3 instead).
// One input vector and one output vector, most significant bit first, so that
// the d_cosim instance lists its nodes in this order:
//   in_vec  = {clk, rst_n, start, hit, override, code_in[5:0]}
//   out_vec = {done, err, code[5:0]}
`timescale 1ns/1ps
module figtoa_cal_cosim #(
    parameter int N3 = 15
) (
    input  logic [10:0] in_vec,
    output logic [7:0]  out_vec
);
    logic [5:0] code;
    logic       done, err;

    figtoa_cal u_cal (
        .clk      (in_vec[10]),
        .rst_n    (in_vec[9]),
        .start    (in_vec[8]),
        .hit      (in_vec[7]),
        .override (in_vec[6]),
        .code_in  (in_vec[5:0]),
        .n3       (6'(N3)),
        .code     (code),
        .done     (done),
        .err      (err)
    );

    assign out_vec = {done, err, code};
endmodule
