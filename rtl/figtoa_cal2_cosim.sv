// figtoa_cal2_cosim: the calibration logic of both channels of figtoa2 in one
// wrapper for ngspice's d_cosim (Icarus, ivlng), so that one instance runs both
// searches at once from one clock and one reset. Each channel has its own
// figtoa_cal with n3 = N3 (15, the code count for 3 fC at typical), its own
// hit, override and code_in; clk, rst_n and start are shared, as a chip's
// register bank would drive them for a pair of channels.
// One input vector and one output vector, most significant bit first, so that
// the d_cosim instance lists its nodes in this order:
//   in_vec  = {clk, rst_n, start, hit_a, override_a, code_in_a[5:0],
//              hit_b, override_b, code_in_b[5:0]}
//   out_vec = {done_a, err_a, code_a[5:0], done_b, err_b, code_b[5:0]}
`timescale 1ns/1ps
module figtoa_cal2_cosim #(
    parameter int N3 = 15
) (
    input  logic [18:0] in_vec,
    output logic [15:0] out_vec
);
    logic [5:0] code_a, code_b;
    logic       done_a, err_a, done_b, err_b;

    figtoa_cal u_cal_a (
        .clk      (in_vec[18]),
        .rst_n    (in_vec[17]),
        .start    (in_vec[16]),
        .hit      (in_vec[15]),
        .override (in_vec[14]),
        .code_in  (in_vec[13:8]),
        .n3       (6'(N3)),
        .code     (code_a),
        .done     (done_a),
        .err      (err_a)
    );

    figtoa_cal u_cal_b (
        .clk      (in_vec[18]),
        .rst_n    (in_vec[17]),
        .start    (in_vec[16]),
        .hit      (in_vec[7]),
        .override (in_vec[6]),
        .code_in  (in_vec[5:0]),
        .n3       (6'(N3)),
        .code     (code_b),
        .done     (done_b),
        .err      (err_b)
    );

    assign out_vec = {done_a, err_a, code_a, done_b, err_b, code_b};
endmodule
