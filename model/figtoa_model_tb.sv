// figtoa_model_tb: the model's ToA and ToT against charge, at one DAC code.
// Plusargs: +params=FILE (the model's parameters, see figtoa_model.sv),
// +code=N (the DAC code: the transistors' trim code c0 + 15), and
// +noise_runs=N (default 0): N more pulses of 8 fC with the model's noise on,
// whose ToA spread is the model's jitter.
// Prints "toa <q fC> <ToA ns> <ToT ns>" for each charge, charges 200 ns apart
// (the model keeps no memory past 30 ns), "threshold <fC>" (the least charge
// that fires, bisected to 0.01 fC), with +transfer "threshold_code <code> <fC>" for the codes
// from ten below the trim code to 63 (the DAC's transfer in charge; 0.01 fC
// resolution, 40 fC at most), "jitter <rms ps> <runs>" when asked,
// and "model_tb done" at its end; a pulse that does not fire prints
// "toa <q> nan nan".
`timescale 1ns/1ps
module figtoa_model_tb;
    logic [5:0] code;
    logic hit;
    figtoa_model dut (.code(code), .hit(hit));

    real charges [0:14] = '{3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0, 30.0,
                            40.0, 50.0, 60.0, 80.0, 100.0};
    real t_rise, t_fall;
    always @(posedge hit) t_rise = $realtime;
    always @(negedge hit) t_fall = $realtime;

    // the least charge between lo and hi that fires, by 12 halvings, each
    // pulse given 100 ns
    task automatic least_charge(input real lo, input real hi, output real q);
        real mid, t0;
        for (int it = 0; it < 12; it++) begin
            mid = 0.5 * (lo + hi);
            t_rise = -1.0;
            t0 = $realtime;
            dut.inject(mid);
            #(100.0);
            if (t_rise > t0) hi = mid; else lo = mid;
        end
        q = hi;
    endtask

    initial begin
        int c, runs;
        real t0, s1, s2, toa;
        int fired;
        real sigma_keep, q_least;
        if (!$value$plusargs("code=%d", c)) begin
            $display("Error: figtoa_model_tb: no +code=N");
            $finish(1);
        end
        if (!$value$plusargs("noise_runs=%d", runs)) runs = 0;
        code = 6'(c);
        #1;
        if (!dut.loaded) begin
            $display("Error: figtoa_model_tb: the model has no parameters");
            $finish(1);
        end
        sigma_keep = dut.noise_mv;
        dut.noise_mv = 0.0;   // ToA and ToT without noise
        dut.noise_calibrate();
        #199;
        foreach (charges[k]) begin
            t_rise = -1.0; t_fall = -1.0;
            t0 = $realtime;
            dut.inject(charges[k]);
            #(150.0);
            if (t_rise > t0 && t_fall > t_rise)
                $display("toa %0.3f %0.6f %0.6f", charges[k], t_rise - t0, t_fall - t_rise);
            else
                $display("toa %0.3f nan nan", charges[k]);
            #(50.0);
        end
        // the effective threshold: the least charge that fires, by bisection
        // to 0.01 fC between 0.5 fC (must not fire) and 20 fC (must fire)
        least_charge(0.5, 20.0, q_least);
        $display("threshold %0.4f", q_least);
        // the DAC's transfer in charge: the same threshold at each code from
        // ten below the trim code to 63 (up to 40 fC)
        if ($test$plusargs("transfer")) for (int k = (c > 10 ? c - 10 : 0); k <= 63; k++) begin
            code = 6'(k);
            #(200.0);
            least_charge(0.0, 40.0, q_least);
            $display("threshold_code %0d %0.4f", k, q_least);
        end
        code = 6'(c);
        #(200.0);
        if (runs > 0) begin
            dut.noise_mv = sigma_keep;
            dut.noise_calibrate();
            s1 = 0.0; s2 = 0.0; fired = 0;
            for (int r = 0; r < runs; r++) begin
                t_rise = -1.0;
                #(100.0);
                if (hit) begin
                    // a noise hit on the baseline: wait until it ends
                    @(negedge hit);
                    #(50.0);
                end
                t_rise = -1.0;
                t0 = $realtime;
                dut.inject(8.0);
                #(40.0);
                if (t_rise > t0 && t_rise < t0 + 10.0) begin
                    toa = t_rise - t0;
                    s1 += toa; s2 += toa * toa; fired++;
                end
            end
            if (fired > 1)
                $display("jitter %0.3f %0d", 1000.0 * $sqrt((s2 - s1 * s1 / fired) / (fired - 1)), fired);
            else
                $display("jitter nan %0d", fired);
        end
        $display("model_tb done");
        $finish;
    end
endmodule
