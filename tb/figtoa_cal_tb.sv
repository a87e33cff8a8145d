// figtoa_cal_tb: self-checking Icarus bench of the calibration logic alone.
//
// The discriminator is stood in for by a behavioural comparator on the
// baseline: level = (ct - 1 + f - code) * STEP + noise, with hysteresis H,
// where ct is the true toggle code (the search target) and f in (0,1) places
// the baseline between codes ct - 1 and ct. The comparator is evaluated every
// TS = 0.25 ns.
//
// Noise: the circuit's noise at the discriminator's input, v(gout) - v(ref),
// from .noise at the toggle code (schematic of commit c7f7f93; a deck like
// benches/jitter.sp with its output at gout, ref, not kept in the project):
// 8.47 mV rms at tt, 6.3 to 9.54 mV over the locked and the 16 crossed
// corners, worst at ff, 85 C, 1.71 V, resistors and capacitors high (9.54 mV;
// sf at the same 9.49 mV). Its density is flat within 3 dB from 150 to
// 560 MHz (0.42 uV/rtHz at 300 to 400 MHz: the TIA's noise through the gain
// stage), falls as f^-3 above 700 MHz (80 nV/rtHz at 1 GHz), and holds
// 0.7 mV rms below 30 MHz (flicker, and ref's noise through its 9.5 ns RC).
// The TIA of this release is quieter: the noise bench prints 5.5 mV rms of
// gout - ref at tt and at most 6.3 mV (ss_hot) over the locked and the 16
// crossed corners (noise_circuit_mv, schematic). The bench keeps the first
// cut's 9.6 mV and its band, the harsher case for the search.
// The bench makes it from two seeded white Gaussian sources, each through a
// bilinear-transform filter:
//   band: first-order high-pass at FH = 81 MHz, then a second-order low-pass
//         at F1 = 442 MHz with Q1 = 1.41 (a fit to that density), stepped
//         every TS
//   low:  first-order low-pass at FR = 16.8 MHz (ref's RC), stepped every
//         2 ns and held in between
// Each gain is set from the filter's own impulse response, so that the band
// part carries sqrt(SIGMA^2 - SIGMA_LOW^2) and the low part SIGMA_LOW. A
// record of 2^20 samples of this noise matched the .noise density within 15%
// from 30 to 500 MHz and fell faster above it (28% low at 700 MHz, 37% at
// 1 GHz; those few % of the power sit in the band instead); samples 25 ns
// apart were uncorrelated (|r| < 0.02), and the comparator's chance of a hit
// at a given level matched the Gaussian's within 0.01.
//
// Cases: toggle codes 0, 1, 24 (the baseline mid-way and near either code
// edge), 48 (the highest that fits: 48 + 15 = 63), 49 and 63 (out of range),
// and a channel that fires at every code (ct = 64), each without noise; the
// override. Then a statistical case: `runs` searches with SIGMA of noise
// and the baseline at random places (toggle codes 10 to 39); the count of
// false err and of codes more than one step from the target is reported, and
// the case fails above 1% of runs.
// Reset test: every output is known (no x or z) while reset is held and at the
// first clocks after it, with hit unknown at power-up.
//
// Plusargs for longer records (the defaults are the project's row):
//   +sigma_mv=R  noise of the statistical case (default 9.6, the worst corner
//                rounded up)
//   +runs=N      its number of searches (default 1000: at a miss rate near 0.4%,
//                200 would pass or fail the 1% bound on the draw of the seed)
//   +seed=N      its seed (default 7)
//
// Prints "rtl_failures = N", "reset_unknown_outputs = N" and
// "search_noise_misses = N" (false err or a code more than one step off, of
// the noisy searches).
`timescale 1ns/1ps
module figtoa_cal_tb;
    localparam int    N3 = 15;
    localparam real   STEP = 6.3;      // mV at the discriminator input, one DAC step
    localparam real   H    = 2.5;      // mV, hysteresis (0.4 step)
    localparam real   TS   = 0.25;     // ns, time step of the noise and the comparator
    localparam int    NL   = 8;        // the low part steps every NL * TS = 2 ns (>> its 16.8 MHz)
    localparam real   PI   = 3.141592653589793;
    localparam real   FH   = 81.0e6;   // Hz, band part: high-pass
    localparam real   F1   = 442.0e6;  // Hz, band part: second-order low-pass ...
    localparam real   Q1   = 1.41;     //     ... and its Q
    localparam real   FR   = 16.8e6;   // Hz, low part: ref's RC (9.5 ns)
    localparam real   SIGMA_WORST = 9.6;  // mV rms, the first cut's worst .noise (9.54 mV), rounded up; this release's worst is 6.3 mV
    localparam real   SIGMA_LOW   = 0.7;  // mV rms below 30 MHz, carried by the low part

    logic clk = 0, start = 0, override = 0;
    logic rst_n;                       // unknown until the reset test drives it low, as at power-up
    logic [5:0] code_in = 0;
    logic hit;
    logic [5:0] code;
    logic done, err;

    logic [5:0] n3 = 6'(N3);           // the IP's default
    figtoa_cal dut (.*);

    always #12.5 clk = ~clk;           // 40 MHz

    // ---- baseline noise at the discriminator's input (see the header)
    // White samples: a table of NZ seeded Gaussian draws (unit variance),
    // picked by a 32-bit linear congruential generator (Numerical Recipes'
    // constants, top 16 bits). Icarus calls $dist_normal at about four times
    // the cost of this, and the bench draws some ten million samples.
    localparam int NZ = 65536;
    real         zt [0:NZ-1];
    int unsigned lcg_band = 32'd11, lcg_low = 32'd13;

    // Filters, bilinear transform prewarped at their corners (k = tan(pi f TS)):
    real hp_b0, hp_a1;                         // band, high-pass: y = hp_b0 (x - x1) - hp_a1 y1
    real lp_b0, lp_b1, lp_b2, lp_a1, lp_a2;    // band, second-order low-pass (direct form I)
    real lr_b0, lr_a1;                         // low part, at NL * TS: y = lr_b0 (x + x1) - lr_a1 y1
    real hp_x1, hp_y1, lp_x1, lp_x2, lp_y1, lp_y2, lr_x1, lr_y1;   // filter states
    real e_band, e_low;                        // output variance of each filter for unit white input
    real g_band = 0.0, g_low = 0.0;            // mV per unit white sample
    real sigma_now = 0.0;                      // mV rms in all
    real n_sq = 0.0;                           // sum of squared noise samples, for the rms check
    longint n_count = 0;

    function automatic real band_step(input real x);   // one TS step of the band part
        real h, y;
        h = hp_b0 * (x - hp_x1) - hp_a1 * hp_y1;
        hp_x1 = x; hp_y1 = h;
        y = lp_b0 * h + lp_b1 * lp_x1 + lp_b2 * lp_x2 - lp_a1 * lp_y1 - lp_a2 * lp_y2;
        lp_x2 = lp_x1; lp_x1 = h; lp_y2 = lp_y1; lp_y1 = y;
        return y;
    endfunction

    function automatic real low_step(input real x);    // one TS step of the low part
        real y;
        y = lr_b0 * (x + lr_x1) - lr_a1 * lr_y1;
        lr_x1 = x; lr_y1 = y;
        return y;
    endfunction

    task automatic clear_states;
        hp_x1 = 0; hp_y1 = 0; lp_x1 = 0; lp_x2 = 0; lp_y1 = 0; lp_y2 = 0; lr_x1 = 0; lr_y1 = 0;
    endtask

    // sigma mV rms in all: sqrt(sigma^2 - SIGMA_LOW^2) in the band part, SIGMA_LOW in the low part
    event retune;                              // the level's parameters changed
    task automatic set_noise(input real sigma);
        sigma_now = sigma;
        if (sigma > SIGMA_LOW) begin
            g_band = $sqrt(sigma * sigma - SIGMA_LOW * SIGMA_LOW) / $sqrt(e_band);
            g_low  = SIGMA_LOW / $sqrt(e_low);
        end else begin
            g_band = sigma / $sqrt(e_band);
            g_low  = 0.0;
        end
        -> retune;
    endtask

    initial begin : noise_setup
        int  seed;
        real kh, kr, w1, cw, alpha, y;
        seed = 5;
        for (int i = 0; i < NZ; i++) zt[i] = $dist_normal(seed, 0, 1000000) / 1.0e6;
        kh = $tan(PI * FH * TS * 1e-9);
        hp_b0 = 1.0 / (1.0 + kh);
        hp_a1 = (kh - 1.0) / (kh + 1.0);
        w1 = 2.0 * $atan($tan(PI * F1 * TS * 1e-9));   // prewarped: the pole pair sits at F1
        cw = $cos(w1);
        alpha = $sin(w1) / (2.0 * Q1);
        lp_b0 = (1.0 - cw) / 2.0 / (1.0 + alpha);
        lp_b1 = (1.0 - cw) / (1.0 + alpha);
        lp_b2 = lp_b0;
        lp_a1 = -2.0 * cw / (1.0 + alpha);
        lp_a2 = (1.0 - alpha) / (1.0 + alpha);
        kr = $tan(PI * FR * NL * TS * 1e-9);
        lr_b0 = kr / (1.0 + kr);
        lr_a1 = (kr - 1.0) / (kr + 1.0);
        // output variance for unit white samples: the sum of the squared impulse response
        clear_states();
        e_band = 0.0; e_low = 0.0;
        for (int i = 0; i < 20000; i++) begin       // > 100 time constants of each filter's slowest pole
            y = band_step(i == 0 ? 1.0 : 0.0); e_band += y * y;
            y = low_step(i == 0 ? 1.0 : 0.0);  e_low  += y * y;
        end
        clear_states();
    end

    // ---- behavioural comparator
    int    ct = 24;
    real   f = 0.5;
    logic  comp = 1'bx;
    real   level0, level, n, n_low = 0.0;
    int    k_low = 0;
    // The noise advances only while it can move the comparator. Where the
    // noiseless level lies more than 7 sigma beyond either threshold (code 0
    // in SETTLE and between trials, trial codes far from the toggle point),
    // or there is no noise, the comparator follows the level alone until the
    // code changes, and the filters hold their state: the noise is
    // stationary, so holding it is the same as leaving that time out of its
    // record. It keeps the bench fast.
    always begin
        level0 = (ct - 1 + f - code) * STEP;
        if (sigma_now == 0.0 || level0 > 7.0 * sigma_now + H / 2 || level0 < -7.0 * sigma_now - H / 2) begin
            level = level0;
            if (comp === 1'b1) begin
                if (level < -H / 2) comp = 1'b0;
            end else begin
                if (level > H / 2) comp = 1'b1;
                else if (comp === 1'bx) comp = 1'b0;
            end
            @(code or retune);
        end else begin
            if (k_low == 0) begin
                lcg_low = lcg_low * 32'd1664525 + 32'd1013904223;
                n_low = g_low * low_step(zt[lcg_low >> 16]);
                k_low = NL;
            end
            k_low--;
            lcg_band = lcg_band * 32'd1664525 + 32'd1013904223;
            n = g_band * band_step(zt[lcg_band >> 16]) + n_low;
            level = level0 + n;
            n_sq += n * n;
            n_count++;
            if (comp === 1'b1) begin
                if (level < -H / 2) comp = 1'b0;
            end else begin
                if (level > H / 2) comp = 1'b1;
                else if (comp === 1'bx) comp = 1'b0;
            end
            #(TS);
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
        ct = t; f = ff; set_noise(sg);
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
        ct = 24; f = 0.5; set_noise(0.0);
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

        // ---- baseline noise as the circuit's, baseline at random places
        begin : noisy
            int bad_err, bad_code, s2, runs;
            real sigma;
            logic e;
            logic [5:0] c;
            if (!$value$plusargs("sigma_mv=%f", sigma)) sigma = SIGMA_WORST;
            if (!$value$plusargs("runs=%d", runs)) runs = 1000;
            if (!$value$plusargs("seed=%d", s2)) s2 = 7;
            lcg_band = 32'(s2) * 32'd2 + 32'd1; lcg_low = 32'(s2) * 32'd2 + 32'd100001;
            bad_err = 0; bad_code = 0;
            set_noise(sigma);
            n_sq = 0.0; n_count = 0;
            for (int i = 0; i < runs; i++) begin
                ct = 10 + ($unsigned($random(s2)) % 30);
                f = 0.05 + 0.9 * (($unsigned($random(s2)) % 1000) / 1000.0);
                -> retune;
                run_search(e, c);
                if (e !== 1'b0) begin
                    bad_err++;
                    $display("miss: toggle %0d f %0.3f: false err", ct, f);
                end else if (c > ct + N3 + 1 || c + 1 < ct + N3) begin
                    bad_code++;
                    $display("miss: toggle %0d f %0.3f: code %0d, want %0d +/- 1", ct, f, c, ct + N3);
                end
            end
            $display("noise %0.2f mV rms (band-limited as gout - ref): %0d of %0d runs with a false err, %0d with a code more than one step off",
                     sigma, bad_err, runs, bad_code);
            // the noise made must be the noise asked for
            if (n_count > 0) $display("noise check: %0.2f mV rms over %0d samples", $sqrt(n_sq / n_count), n_count);
            if (sigma > 0.0 && (n_count == 0 || $sqrt(n_sq / n_count) < 0.97 * sigma || $sqrt(n_sq / n_count) > 1.03 * sigma)) begin
                failures++;
                $display("FAIL noise rms off by more than 3%%");
            end
            $display("search_noise_misses = %0d", bad_err + bad_code);
            if ((bad_err + bad_code) * 100 > runs) begin
                failures++;
                $display("FAIL noisy searches above 1%%");
            end
        end

        $display("rtl_failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
