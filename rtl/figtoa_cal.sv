// figtoa_cal: start-up threshold calibration of one figtoa channel.
//
// With no sensor signal, a binary search over the 6-bit threshold DAC finds the
// toggle code c0: the lowest code at which the discriminator stops firing on
// the baseline when the code steps up from 0. The channel is then set to
// c0 + n3, n3 being the code count above the toggle point: 15 for 3 fC at the
// typical corner, the default that the IP's top ties (figtoa_cal_cosim); a
// chip's register bank above the IP may set it, and so step the threshold.
//
// Ports
//   clk       40 MHz logic clock
//   rst_n     asynchronous reset, active low; the search starts by itself after it
//   start     synchronous request (one clock or longer) to run the search again
//   hit       discriminator output, asynchronous: two flip-flops bring it in
//   override  puts code_in on the DAC (code sweeps, manual trim)
//   code_in   DAC code while override is high
//   n3        codes above the toggle code c0 for the threshold (15: 3 fC at typical).
//             Read during the search (its range check) and at every clock once
//             done: a new n3 moves the code without a new search
//   code      DAC code d[5:0] (code_in under override, else the search's code)
//   done      the search has ended (with or without err)
//   err       the search failed: code 0 did not fire, code 63 still fired,
//             c0 + n3 > 63 when the register was final, or a confirmation
//             disagreed; code is then 63 (highest threshold: the channel stays
//             quiet) until the next start. Once done, an n3 with c0 + n3 > 63
//             also gives err and code 63, for as long as it is set
//
// Sequence (each step is counted in clocks, never in time):
//   1. SETTLE: wait T_SETTLE clocks after reset or start so the AC coupling of
//      the gain stage has settled (>= 8 tau at the slow resistor and capacitor
//      corner).
//   2. Six trials, MSB first. Each trial applies code 0 for T_ZERO clocks
//      (the comparator is forced into its hit state, so every trial leaves the
//      hysteresis from the same side), then the trial code for T_HOLD clocks,
//      then takes N_VOTE successive samples of hit and decides by majority:
//      a majority of hits keeps the bit. The register so ends on the highest
//      code that still fires, and c0 = register + 1.
//   3. Confirmation, each also approached from code 0 and decided by majority:
//      code max(c0 - 3, 0) must fire and code c0 + 2 must not. They sit two
//      steps clear of c0, so that they stay at least one step from the true
//      toggle point when noise has put c0 itself one code off; nearer codes
//      (c0 - 2 and c0 + 1) raised a false err in 2 to 3% of searches at the
//      circuit's baseline noise (design review D1). c0 + 2 saturates at 63,
//      which only an n3 below 2 can reach.
//   4. DONE: code = c0 + n3, done = 1; c0 is kept, and code follows n3.
//
// Majority over N_VOTE samples: the circuit's baseline noise at the
// discriminator's input (.noise of gout - ref at the toggle code, noise bench)
// is 5.5 mV rms at typical and at most 6.3 mV (ss_hot) over the specified and
// the crossed corners, against a step of about 6.3 mV; its power lies at
// hundreds of MHz, so samples 25 ns apart are nearly independent. The logic's
// bench tests the search at 9.6 mV rms (the first-cut TIA's worst, band-limited
// as that circuit's, 150 to 560 MHz), the harsher case: there one sample one
// step from the toggle point is wrong about one time in four; a majority of 15
// about one in 50, two steps away one in 5 x 10^4. The search so ends within
// one code of the toggle point in more than 99% of runs, and the confirmations,
// two steps out, rarely disagree (logic bench: search_noise).
`timescale 1ns/1ps
module figtoa_cal #(
    parameter int T_SETTLE = 128,  // clocks after reset: 3.2 us at 40 MHz
    parameter int T_ZERO   = 2,    // clocks at code 0 before each trial
    parameter int T_HOLD   = 4,    // clocks for the DAC and the comparator to settle on the trial code
    parameter int N_VOTE   = 15    // samples of hit per decision (odd)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    input  logic       override,
    input  logic [5:0] code_in,
    input  logic [5:0] n3,
    output logic [5:0] code,
    output logic       done,
    output logic       err
);
    typedef enum logic [2:0] {SETTLE, ZERO, HOLD, VOTE, DONE} state_t;

    localparam int CW = $clog2(T_SETTLE + 1);
    localparam int VW = $clog2(N_VOTE + 1);

    state_t          state;
    logic [CW-1:0]   count;       // clocks left in SETTLE, ZERO or HOLD
    logic [VW-1:0]   votes;       // samples left in VOTE
    logic [VW-1:0]   hits;        // hits seen in VOTE
    logic [5:0]      reg_q;       // search register
    logic [2:0]      bit_i;       // bit under trial: 5..0; 6 = confirm low, 7 = confirm high
    logic [5:0]      trial;       // code applied during HOLD and VOTE
    logic [5:0]      cal_code;    // code the search puts on the DAC
    logic            hit_m, hit_s;  // two-flip-flop synchroniser of hit
    logic            failed;      // a confirmation disagreed
    logic            search_err;  // the search ended with err: code 63 until start

    // c0 = register + 1, one bit wider so that 63 + 1 is seen
    logic [6:0] c0;
    assign c0 = {1'b0, reg_q} + 7'd1;

    // code of each step
    always_comb begin
        case (bit_i)
            3'd6:    trial = (c0 >= 7'd3) ? 6'(c0 - 7'd3) : 6'd0;   // confirm low: must fire
            3'd7:    trial = (c0 <= 7'd61) ? 6'(c0 + 7'd2) : 6'd63; // confirm high: must not fire (saturates for n3 < 2)
            default: trial = reg_q | (6'd1 << bit_i);                // search trial
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_m <= 1'b0;
            hit_s <= 1'b0;
        end else begin
            hit_m <= hit;
            hit_s <= hit_m;
        end
    end

    logic majority;
    assign majority = (hits > VW'(N_VOTE / 2));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= SETTLE;
            count    <= CW'(T_SETTLE - 1);
            votes    <= '0;
            hits     <= '0;
            reg_q    <= '0;
            bit_i    <= 3'd5;
            cal_code <= 6'd0;
            failed   <= 1'b0;
            search_err <= 1'b0;
            done     <= 1'b0;
            err      <= 1'b0;
        end else if (start) begin
            state    <= SETTLE;
            count    <= CW'(T_SETTLE - 1);
            reg_q    <= '0;
            bit_i    <= 3'd5;
            cal_code <= 6'd0;
            failed   <= 1'b0;
            search_err <= 1'b0;
            done     <= 1'b0;
            err      <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    cal_code <= 6'd0;
                    if (count == '0) begin
                        state <= ZERO;
                        count <= CW'(T_ZERO - 1);
                    end else count <= count - 1'b1;
                end
                ZERO: begin
                    cal_code <= 6'd0;
                    if (count == '0) begin
                        state    <= HOLD;
                        count    <= CW'(T_HOLD - 1);
                        cal_code <= trial;
                    end else count <= count - 1'b1;
                end
                HOLD: begin
                    if (count == '0) begin
                        state <= VOTE;
                        votes <= VW'(N_VOTE - 1);
                        hits  <= hit_s ? VW'(1) : '0;
                    end else count <= count - 1'b1;
                end
                VOTE: begin
                    if (votes != '0) begin
                        votes <= votes - 1'b1;
                        hits  <= hits + VW'(hit_s);
                    end else begin
                        // all N_VOTE samples are in `hits`
                        state <= ZERO;
                        count <= CW'(T_ZERO - 1);
                        cal_code <= 6'd0;
                        case (bit_i)
                            3'd6: begin   // max(c0 - 3, 0) must fire
                                if (!majority) failed <= 1'b1;
                                bit_i <= 3'd7;
                            end
                            3'd7: begin   // c0 + 2 must not fire
                                state <= DONE;
                                done  <= 1'b1;
                                if (majority || failed) begin
                                    err        <= 1'b1;
                                    search_err <= 1'b1;
                                    cal_code   <= 6'd63;
                                end else if (c0 + 7'(n3) > 7'd63) begin
                                    err      <= 1'b1;
                                    cal_code <= 6'd63;
                                end else begin
                                    cal_code <= 6'(c0 + 7'(n3));
                                end
                            end
                            default: begin
                                if (majority) reg_q <= trial;
                                if (bit_i == 3'd0) begin
                                    // register final: check the range before confirming
                                    // (c0 uses the register as it is after this clock)
                                    bit_i <= 3'd6;
                                    if (( {1'b0, (majority ? trial : reg_q)} + 7'd1 + 7'(n3)) > 7'd63) begin
                                        state      <= DONE;
                                        done       <= 1'b1;
                                        err        <= 1'b1;
                                        search_err <= 1'b1;
                                        cal_code   <= 6'd63;
                                    end
                                end else bit_i <= bit_i - 1'b1;
                            end
                        endcase
                    end
                end
                DONE: begin
                    // the threshold follows n3 (the register bank may step it)
                    if (!search_err) begin
                        if (c0 + 7'(n3) > 7'd63) begin
                            err      <= 1'b1;
                            cal_code <= 6'd63;
                        end else begin
                            err      <= 1'b0;
                            cal_code <= 6'(c0 + 7'(n3));
                        end
                    end
                end
                default: state <= SETTLE;
            endcase
        end
    end

    assign code = override ? code_in : cal_code;
endmodule
