// figtoa_cal_tb: self-checking Icarus bench of the calibration logic alone.
//
// The discriminator is stood in for by a behavioural comparator on the
// baseline: level = (ct - 1 + f - code) * STEP + noise, with hysteresis H,
// where ct is the true toggle code (the search target) and f in (0,1) places
// the baseline between codes ct - 1 and ct. Noise is Gaussian, seeded, one new
// value every 5 ns (a few hundred MHz of bandwidth, as at the gain output).
//
// Cases: toggle codes 0, 1, 24, 48 (the highest that fits: 48 + 15 = 63), 49
// and 63 (out of range), and a channel that fires at every code (ct = 64);
// each without noise, and 24 also with the baseline near a code edge. Then a
// statistical case: NOISY_RUNS searches with 3 mV rms noise and the baseline
// at random places; the count of false err and of codes more than one step
// from the target is reported, and the case fails above 1% of runs.
// Reset test: every output is known (no x or z) while reset is held and at the
// first clocks after it, with hit unknown at power-up.
//
// Prints "rtl_failures = N", "reset_unknown_outputs = N" and
// "search_noise_misses = N" (false err or a code more than one step off, of
// NOISY_RUNS noisy searches).
`timescale 1ns/1ps
module figtoa_cal_tb;
    localparam int    N3 = 15;
    localparam real   STEP = 6.3;      // mV at the discriminator input, one DAC step
    localparam real   H    = 2.5;      // mV, hysteresis (0.4 step)
    localparam int    NOISY_RUNS = 200;

    logic clk = 0, start = 0, override = 0;
    logic rst_n;                       // unknown until the reset test drives it low, as at power-up
    logic [5:0] code_in = 0;
    logic hit;
    logic [5:0] code;
    logic done, err;

    figtoa_cal #(.N3(N3)) dut (.*);

    always #12.5 clk = ~clk;           // 40 MHz

    // behavioural comparator
    int    ct = 24;
    real   f = 0.5;
    real   sigma = 0.0;
    int    seed = 1;
    logic  comp = 1'bx;
    real   level;
    always #5 begin
        level = (ct - 1 + f - code) * STEP + sigma * $dist_normal(seed, 0, 1000) / 1000.0;
        if (comp === 1'b1) begin
            if (level < -H / 2) comp = 1'b0;
        end else begin
            if (level > H / 2) comp = 1'b1;
            else if (comp === 1'bx) comp = 1'b0;
        end
    end
    assign hit = comp;

    int failures = 0;
    int unknown = 0;

    task automatic run_search(output logic o_err, output logic [5:0] o_code);
        rst_n = 0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1;
        wait (done === 1'b1);
        @(posedge clk);
        o_err = err;
        o_code = code;
    endtask

    task automatic check_case(input int t, input real ff, input real sg, input logic want_err);
        logic e;
        logic [5:0] c;
        ct = t; f = ff; sigma = sg;
        run_search(e, c);
        if (want_err) begin
            if (e !== 1'b1 || c !== 6'd63) begin
                failures++;
                $display("FAIL toggle %0d f %0.2f: err %b code %0d, want err and code 63", t, ff, e, c);
            end else $display("ok   toggle %0d f %0.2f: err as wanted", t, ff);
        end else begin
            if (e !== 1'b0 || c > t + N3 + 1 || c + 1 < t + N3) begin
                failures++;
                $display("FAIL toggle %0d f %0.2f: err %b code %0d, want %0d +/- 1", t, ff, e, c, t + N3);
            end else $display("ok   toggle %0d f %0.2f: code %0d", t, ff, c);
        end
    endtask

    initial begin
        // ---- reset test: hit unknown at power-up, outputs must be known
        ct = 24; f = 0.5; sigma = 0.0;
        force hit = 1'bx;
        #1 rst_n = 0;                  // x -> 0: reset asserted
        #1;
        repeat (2) begin
            if ((^{code, done, err}) === 1'bx) begin unknown++; $display("unknown at %0t: code %b done %b err %b", $time, code, done, err); end
            @(posedge clk); #1;
        end
        release hit;
        #3 rst_n = 1;
        repeat (4) begin
            @(posedge clk); #1;
            if ((^{code, done, err}) === 1'bx) begin unknown++; $display("unknown at %0t: code %b done %b err %b", $time, code, done, err); end
        end
        $display("reset test: %0d samples with unknown outputs", unknown);

        // ---- toggle codes without noise
        check_case(0,  0.5, 0.0, 1'b1);   // code 0 does not fire: err
        check_case(1,  0.5, 0.0, 1'b0);
        check_case(24, 0.5, 0.0, 1'b0);
        check_case(24, 0.1, 0.0, 1'b0);
        check_case(24, 0.9, 0.0, 1'b0);
        check_case(48, 0.5, 0.0, 1'b0);
        check_case(49, 0.5, 0.0, 1'b1);   // 49 + 15 > 63: err
        check_case(63, 0.5, 0.0, 1'b1);
        check_case(64, 0.5, 0.0, 1'b1);   // fires at every code: err

        // ---- override puts code_in on the DAC
        override = 1; code_in = 6'd37;
        @(posedge clk); #1;
        if (code !== 6'd37) begin failures++; $display("FAIL override"); end
        else $display("ok   override");
        override = 0;

        // ---- baseline noise, 3 mV rms, baseline at random places
        begin : noisy
            int bad_err, bad_code, s2;
            logic e;
            logic [5:0] c;
            bad_err = 0; bad_code = 0; s2 = 7;
            for (int i = 0; i < NOISY_RUNS; i++) begin
                ct = 10 + ($unsigned($random(s2)) % 30);
                f = 0.05 + 0.9 * (($unsigned($random(s2)) % 1000) / 1000.0);
                sigma = 3.0;
                run_search(e, c);
                if (e !== 1'b0) bad_err++;
                else if (c > ct + N3 + 1 || c + 1 < ct + N3) bad_code++;
            end
            $display("noise 3 mV rms: %0d of %0d runs with a false err, %0d with a code more than one step off",
                     bad_err, NOISY_RUNS, bad_code);
            $display("search_noise_misses = %0d", bad_err + bad_code);
            if ((bad_err + bad_code) * 100 > NOISY_RUNS) begin
                failures++;
                $display("FAIL noisy searches above 1%%");
            end
        end

        $display("rtl_failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
