// figtoa_logic_tb: self-checking Icarus bench of the calibration logic acting
// on the real-number model's channel (model/figtoa_model.sv).
//
// The logic (rtl/figtoa_cal.sv) drives the model's DAC code and reads its hit,
// at 40 MHz. The model's parameters come from +params=FILE, a set that the
// model bench made from block simulations at one corner (model/params/; the
// Makefile passes the set with the largest noise: the worst corner for the
// search). Toggle codes are placed by moving the model's pedestal only:
//   pedestal = V_DN + STEP * (ct - 1 + f),
// so that, approached from code 0 (hit high), code ct - 1 still fires and ct
// no longer does; f in (0, 1) puts the baseline between the two. The search
// target is then ct and the logic's result ct + n3.
// Checks, each counted once in `failures` when it fails:
//   1. without noise, toggle codes across the DAC's range, 1, 2, 24, 47 and
//      48 (the highest that fits: 48 + 15 = 63), each at f = 0.2, 0.5, 0.8:
//      done, no err, code = ct + 15; but err and code 63 where code 0 sits
//      inside the hysteresis window (ct = 1 at small f), as hit can't be
//      forced high there
//   2. without noise, out of range: ct = 0 (code 0 does not fire), 49 and 63
//      (ct + 15 > 63), 64 (every code fires): done, err, code 63
//   3. recalibration: after a search at ct = 20, the baseline moves by ten
//      codes (ct = 30) and start is pulsed: done falls, then the new code 45
//   4. n3 once done: n3 = 20 gives code c0 + 20 without a new search; n3 = 40
//      (c0 + 40 > 63) gives err and code 63; n3 = 15 again, no err and c0 + 15
//   5. override: code_in reaches the DAC while override is high
//   6. the channel itself at the set's own pedestal (its real baseline), after
//      the search: 1.8 fC does not fire, 4.2 fC fires once (the
//      specification's threshold at every corner is 3 +/- 1.2 fC)
//   7. with the set's noise (NOISE_MV, the .noise of gout - ref at the toggle
//      code), RUNS searches at random toggle codes 10 to 39 and random f: those
//      that raise err or end more than one code from ct + 15 are misses; the
//      check fails above 2 % of the runs (one of the default 50)
// Prints "failures = N" and, for the record, the parameter file, its noise
// and the misses of check 7. A search that does not end within 1,000 clocks
// is a failure, and the bench stops at its watchdog.
// Plusargs: +params=FILE (required), +runs=N (check 7, default 50), +seed=N
// (the placements of check 7, default 5).
`timescale 1ns/1ps
module figtoa_logic_tb;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, override = 1'b0;
    logic [5:0] code_in = 6'd0, n3 = 6'd15;
    logic [5:0] code;
    logic done, err, hit;

    figtoa_cal   dut (.clk, .rst_n, .start, .hit, .override, .code_in, .n3, .code, .done, .err);
    figtoa_model ch  (.code(code), .hit(hit));

    always #12.5 clk = ~clk;      // 40 MHz

    int failures = 0;
    real ped_real;                // the set's own pedestal
    real noise_set;               // the set's noise

    task automatic place(input int ct, input real f);
        ch.pedestal_mv = ch.v_dn_mv + ch.step_mv * (real'(ct) - 1.0 + f);
    endtask

    task automatic noise(input bit on);
        ch.noise_mv = on ? noise_set : 0.0;
        ch.noise_calibrate();
    endtask

    // a search from reset (or from start), waited for in clocks
    task automatic search(input bit by_start, output bit ended);
        int n;
        if (by_start) begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
        end else begin
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
        end
        n = 0;
        while (!done && n < 1000) begin
            @(posedge clk);
            n++;
        end
        ended = done;
        repeat (2) @(posedge clk);   // the code follows n3 one clock after done
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: done %b err %b code %0d", what, done, err, code);
        end else
            $display("ok   %s: err %b code %0d", what, err, code);
    endtask

    // hits of one charge: pulses counted over 150 ns
    int hits_seen = 0;
    always @(posedge hit) hits_seen++;
    task automatic pulse(input real q, output int n);
        hits_seen = 0;
        ch.inject(q);
        #(150.0);
        n = hits_seen;
    endtask

    initial begin : main
        string pfile;
        bit ended;
        int runs, seed, misses, n, ct, c0;
        real f;
        static int  tcs[5]  = '{1, 2, 24, 47, 48};
        static real fs[3]   = '{0.2, 0.5, 0.8};
        static int  outs[4] = '{0, 49, 63, 64};

        if (!$value$plusargs("params=%s", pfile)) begin
            $display("Error: figtoa_logic_tb: no +params=FILE");
            $finish(1);
        end
        if (!$value$plusargs("runs=%d", runs)) runs = 50;
        if (!$value$plusargs("seed=%d", seed)) seed = 5;
        #1;
        if (!ch.loaded) begin
            $display("Error: figtoa_logic_tb: the model has no parameters");
            $finish(1);
        end
        ped_real = ch.pedestal_mv;
        noise_set = ch.noise_mv;
        $display("parameters %s: step %0.3f mV, noise %0.3f mV rms, V_UP %0.3f, V_DN %0.3f mV",
                 pfile, ch.step_mv, noise_set, ch.v_up_mv, ch.v_dn_mv);
        noise(0);

        // ---- 1. toggle codes across the range, without noise. Where code 0
        // itself sits inside the hysteresis window (ct = 1 with f below
        // (V_UP - V_DN) / STEP), hit can't be forced high from reset: the
        // logic must then end with err.
        foreach (tcs[i]) foreach (fs[j]) begin
            place(tcs[i], fs[j]);
            search(1'b0, ended);
            if (ch.pedestal_mv <= ch.v_up_mv)
                check(ended && err && code == 6'd63,
                      $sformatf("toggle %0d f %0.1f, code 0 inside the hysteresis window: want err, code 63", tcs[i], fs[j]));
            else
                check(ended && !err && code == 6'(tcs[i] + 15),
                      $sformatf("toggle %0d f %0.1f: want code %0d", tcs[i], fs[j], tcs[i] + 15));
        end
        // ---- 2. out of range
        foreach (outs[i]) begin
            place(outs[i], 0.5);
            search(1'b0, ended);
            check(ended && err && code == 6'd63, $sformatf("toggle %0d (out of range): want err, code 63", outs[i]));
        end
        // ---- 3. recalibration after the baseline moved
        place(20, 0.5);
        search(1'b0, ended);
        check(ended && !err && code == 6'd35, "before recalibration, toggle 20: want code 35");
        place(30, 0.5);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge clk);
        check(!done, "start clears done");
        n = 0;
        while (!done && n < 1000) begin
            @(posedge clk);
            n++;
        end
        repeat (2) @(posedge clk);
        check(done && !err && code == 6'd45, "recalibration, toggle 30: want code 45");
        // ---- 4. n3 once done (c0 = 30)
        @(negedge clk) n3 = 6'd20;
        repeat (3) @(posedge clk);
        check(!err && code == 6'd50, "n3 = 20 once done: want code 50");
        @(negedge clk) n3 = 6'd40;
        repeat (3) @(posedge clk);
        check(err && code == 6'd63, "n3 = 40 once done (30 + 40 > 63): want err, code 63");
        @(negedge clk) n3 = 6'd15;
        repeat (3) @(posedge clk);
        check(!err && code == 6'd45, "n3 = 15 again: want no err, code 45");
        // ---- 5. override
        @(negedge clk) begin override = 1'b1; code_in = 6'd7; end
        #1;
        check(code == 6'd7, "override: want code_in 7 on the DAC");
        @(negedge clk) override = 1'b0;
        // ---- 6. the channel at its own baseline, after the search
        ch.pedestal_mv = ped_real;
        c0 = 0;
        while (c0 < 64 && ped_real - ch.step_mv * real'(c0) >= ch.v_dn_mv) c0++;
        search(1'b0, ended);
        check(ended && !err && code == 6'(c0 + 15), $sformatf("the set's own baseline: want code %0d", c0 + 15));
        pulse(1.8, n);
        check(n == 0, $sformatf("1.8 fC after the trim: want no hit, saw %0d", n));
        pulse(4.2, n);
        check(n == 1, $sformatf("4.2 fC after the trim: want one hit, saw %0d", n));
        // ---- 7. searches with the set's noise
        noise(1);
        misses = 0;
        for (int r = 0; r < runs; r++) begin
            ct = 10 + ($unsigned($random(seed)) % 30);
            f = 0.05 + 0.9 * real'($unsigned($random(seed)) % 1000) / 1000.0;
            place(ct, f);
            search(1'b0, ended);
            if (!ended || err || int'(code) > ct + 16 || int'(code) < ct + 14) begin
                misses++;
                $display("miss: toggle %0d f %0.3f: done %b err %b code %0d, want %0d +/- 1", ct, f, done, err, code, ct + 15);
            end
        end
        $display("noise %0.3f mV rms: %0d of %0d searches missed", noise_set, misses, runs);
        check(misses * 50 <= runs, $sformatf("searches with noise: %0d of %0d missed, at most 2 %%", misses, runs));
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog: a search that never ends must not hang the bench
    initial begin
        #(2.0e7);
        $display("Error: figtoa_logic_tb: watchdog at 20 ms");
        $display("failures = %0d", failures + 1);
        $finish(1);
    end
endmodule
