// figtoa_model: real-number model of one figtoa channel, charge in, hit out
// (ToA = hit's rising edge less the charge's arrival, ToT = its width).
//
// The equations, each stage as in the circuit:
//   sensor   i(t) = Q / 1 ns on a trapezoid of 1.2 ns base and 0.2 ns edges
//            (the benches' sensor model), arriving T_D after inject()
//   TIA      two equal poles TAU_A:      TAU_A a1' = G i - a1,   TAU_A a2' = a1 - a2
//   gain     the input device's current compresses for large swings,
//            c = a2 / (1 + a2 / V_C), then two equal poles TAU_B:
//                                        TAU_B b1' = c - b1,     TAU_B b2' = b1 - b2
//   DAC      the discriminator's input on the baseline at a code:
//            u0(code) = PEDESTAL - STEP * code;   u = u0(code) + b2 + n
//   noise    n: the TIA's series noise e through the sensor's capacitance,
//            i_n = C de/dt, shaped by the same four poles, scaled so that its
//            rms is NOISE_MV (the .noise of gout - ref at the toggle code);
//            seeded, stepped every TS_NOISE and held in between; 0 turns it off
//   disc     hysteresis: a hit starts when u rises above V_UP and ends when u
//            falls below V_DN; delay against overdrive: the output rises when
//            the overdrive's area since the crossing, the integral of
//            (u - V_UP) dt, reaches K_ON, plus T_ON (a preamp integrating
//            towards a fixed decision level: T_ON + K_ON / Vod for a step of
//            Vod), and falls T_OFF after u falls below V_DN
// The AC coupling's 0.3 us high-pass is left out: single pulses and their ToT
// are unchanged by it (below 1 %), trains of pulses are not modelled.
//
// Every parameter comes from a file of "name value" lines (+params=FILE; lines
// starting with # are comments), which the model bench (model/bench.py) writes
// from block simulations at one corner; nothing is typed in here. Each of the
// 14 must be there once, and nothing else. Names and units:
//   gain_mv_per_ua  G, the chain's transimpedance at DC, mV per uA (fC/ns)
//   tau_a_ns, tau_b_ns, t_d_ns, v_c_mv, pedestal_mv, step_mv
//   v_up_mv, v_dn_mv, t_on_ns, k_on_mv_ns, t_off_ns
//   noise_mv        rms noise at the discriminator's input (0: none)
//   seed            the noise's seed
// Ports: code (the DAC code) and hit; a bench injects charge with inject(q_fc).
// Step: DT_FINE (2 ps) for 15 ns after a charge, DT_COARSE (0.1 ns) on the
// baseline; none at all on a quiet baseline (no noise, the chain at rest,
// nothing pending, hit as the baseline holds it), where the model waits for
// the next charge or code; each stage is advanced exactly for its input held over the step
// (x -> target + (x - target) exp(-h / tau), the factors computed once).
`timescale 1ns/1ps
module figtoa_model (
    input  logic [5:0] code,
    output logic       hit
);
    localparam real DT_FINE   = 0.002;   // ns
    localparam real DT_COARSE = 0.1;     // ns: TAU_A and TAU_B are near 0.4 ns
    localparam real TS_NOISE  = 0.1;     // ns, the noise's own step
    localparam real T_ACTIVE  = 15.0;    // ns of fine steps after a charge (ToT at 100 fC is about 4 ns)

    real gain_mv_per_ua = 0.0, tau_a_ns = 1.0, tau_b_ns = 1.0, t_d_ns = 0.0, v_c_mv = 0.0;
    real pedestal_mv = 0.0, step_mv = 0.0, v_up_mv = 0.0, v_dn_mv = 0.0;
    real t_on_ns = 0.0, k_on_mv_ns = 0.0, t_off_ns = 0.0, noise_mv = 0.0;
    int  seed = 1;
    bit  loaded = 0;

    // ---- parameters from the file
    task automatic load_params;
        string fname;
        reg [8*40-1:0] name;   // a parameter's name, right-justified as a string literal
        string line;
        int fd, n;
        real val;
        int count = 0;
        if (!$value$plusargs("params=%s", fname)) begin
            $display("Error: figtoa_model: no +params=FILE");
            $finish(1);
        end
        fd = $fopen(fname, "r");
        if (fd == 0) begin
            $display("Error: figtoa_model: can't read %s", fname);
            $finish(1);
        end
        while ($fgets(line, fd) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;   // blank or a comment
            n = $sscanf(line, "%s %f", name, val);
            if (n != 2) begin
                $display("Error: figtoa_model: unparsed line in %s: %s", fname, line);
                $finish(1);
            end
            count++;
            case (name)
                "gain_mv_per_ua": gain_mv_per_ua = val;
                "tau_a_ns":       tau_a_ns = val;
                "tau_b_ns":       tau_b_ns = val;
                "t_d_ns":         t_d_ns = val;
                "v_c_mv":         v_c_mv = val;
                "pedestal_mv":    pedestal_mv = val;
                "step_mv":        step_mv = val;
                "v_up_mv":        v_up_mv = val;
                "v_dn_mv":        v_dn_mv = val;
                "t_on_ns":        t_on_ns = val;
                "k_on_mv_ns":     k_on_mv_ns = val;
                "t_off_ns":       t_off_ns = val;
                "noise_mv":       noise_mv = val;
                "seed":           seed = int'(val);
                default: begin
                    $display("Error: figtoa_model: unknown parameter in %s: %s", fname, line);
                    $finish(1);
                end
            endcase
        end
        $fclose(fd);
        if (count != 14) begin
            $display("Error: figtoa_model: %s holds %0d of the 14 parameters", fname, count);
            $finish(1);
        end
        loaded = 1;
    endtask

    // ---- charge in
    real t_inj = -1.0e9;     // arrival time of the last charge (ns)
    real q_now = 0.0;        // its charge (fC)
    event injected;
    task automatic inject(input real q_fc);
        t_inj = $realtime;
        q_now = q_fc;
        -> injected;
    endtask

    function automatic real sensor_ua(input real t);   // the trapezoid, uA
        real x;
        x = t - t_inj - t_d_ns;
        if (x <= 0.0 || x >= 1.2) return 0.0;
        if (x < 0.2) return q_now * x / 0.2;
        if (x > 1.0) return q_now * (1.2 - x) / 0.2;
        return q_now;
    endfunction

    // ---- the chain's states (mV, output-referred)
    real a1 = 0.0, a2 = 0.0, b1 = 0.0, b2 = 0.0;
    // ---- the noise's states: its own copy of the four poles
    real na1 = 0.0, na2 = 0.0, nb1 = 0.0, nb2 = 0.0, e_prev = 0.0, n_out = 0.0, n_gain = 0.0;
    real t_noise = 0.0;
    // ---- the discriminator's state
    bit  armed = 0;          // u is above V_UP and the output has not risen yet
    real area = 0.0;         // integral of (u - V_UP) dt since the crossing (mV ns)
    real t_rise = -1.0;      // time at which hit rises, once decided
    real t_fall = -1.0;      // time at which hit falls, once u is below V_DN
    real u_now = 0.0;

    // exp(-h / tau) for the three steps, set by noise_calibrate() from the parameters
    real fa_fine, fb_fine, fa_coarse, fb_coarse, fa_noise, fb_noise;
    function automatic real relax(input real x, input real target, input real f);
        return target + (x - target) * f;
    endfunction
    task automatic set_factors;
        fa_fine   = $exp(-DT_FINE / tau_a_ns);   fb_fine   = $exp(-DT_FINE / tau_b_ns);
        fa_coarse = $exp(-DT_COARSE / tau_a_ns); fb_coarse = $exp(-DT_COARSE / tau_b_ns);
        fa_noise  = $exp(-TS_NOISE / tau_a_ns);  fb_noise  = $exp(-TS_NOISE / tau_b_ns);
    endtask

    // unit-variance Gaussian draws for the noise
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // one TS_NOISE step of the noise filter for a white sample w
    task automatic noise_step(input real w);
        real i_n;
        i_n = w - e_prev;   // C de/dt, with C and 1/TS_NOISE in n_gain
        e_prev = w;
        na1 = relax(na1, i_n, fa_noise);
        na2 = relax(na2, na1, fa_noise);
        nb1 = relax(nb1, na2, fb_noise);
        nb2 = relax(nb2, nb1, fb_noise);
    endtask

    // the gain that makes the filtered noise's rms NOISE_MV: the filter's
    // output variance for unit white samples, from its impulse response
    task automatic noise_calibrate;
        real energy;
        set_factors();
        energy = 0.0;
        noise_step(1.0);
        energy += nb2 * nb2;
        for (int k = 0; k < 4000; k++) begin
            noise_step(0.0);
            energy += nb2 * nb2;
        end
        na1 = 0.0; na2 = 0.0; nb1 = 0.0; nb2 = 0.0; e_prev = 0.0;
        n_gain = (energy > 0.0) ? noise_mv / $sqrt(energy) : 0.0;
    endtask

    initial begin
        hit = 1'b0;
        load_params();
        noise_calibrate();
        forever begin
            real h, t, i_in, c, fa, fb, u0;
            bit fine, rest;
            fine = ($realtime - t_inj < T_ACTIVE);
            u0 = pedestal_mv - step_mv * real'(code);
            rest = !fine && noise_mv <= 0.0 && !armed && t_rise < 0.0 && t_fall < 0.0
                   && (a1 + a2 + b1 + b2) * (a1 + a2 + b1 + b2) < 1.0e-12
                   && (hit ? u0 >= v_dn_mv : u0 <= v_up_mv);
            if (rest) begin
                a1 = 0.0; a2 = 0.0; b1 = 0.0; b2 = 0.0;
                @(code or injected);   // nothing moves until one of them does
                continue;
            end
            h  = fine ? DT_FINE : DT_COARSE;
            fa = fine ? fa_fine : fa_coarse;
            fb = fine ? fb_fine : fb_coarse;
            #(h);
            t = $realtime;
            // chain: input at the middle of the step
            i_in = sensor_ua(t - 0.5 * h);
            a1 = relax(a1, gain_mv_per_ua * i_in, fa);
            a2 = relax(a2, a1, fa);
            c  = (v_c_mv > 0.0) ? a2 / (1.0 + a2 / v_c_mv) : a2;
            b1 = relax(b1, c, fb);
            b2 = relax(b2, b1, fb);
            // noise, on its own grid
            if (noise_mv > 0.0) begin
                while (t_noise + TS_NOISE <= t) begin
                    t_noise += TS_NOISE;
                    noise_step(gauss());
                end
                n_out = n_gain * nb2;
            end else n_out = 0.0;
            u_now = pedestal_mv - step_mv * real'(code) + b2 + n_out;
            // discriminator
            if (!hit) begin
                if (t_rise < 0.0) begin
                    if (!armed && u_now > v_up_mv) begin
                        armed = 1;
                        area = 0.0;
                    end
                    if (armed) begin
                        area += (u_now - v_up_mv) * h;
                        if (area >= k_on_mv_ns) begin
                            t_rise = t + t_on_ns;   // decided: the output follows T_ON later
                            armed = 0;
                        end else if (u_now < v_dn_mv) armed = 0;   // fell back through the window
                    end
                end
                if (t_rise >= 0.0 && t >= t_rise) begin
                    hit = 1'b1;
                    t_rise = -1.0;
                    t_fall = -1.0;
                end
            end else begin
                if (t_fall < 0.0 && u_now < v_dn_mv) t_fall = t + t_off_ns;
                if (t_fall >= 0.0 && t >= t_fall) begin
                    hit = 1'b0;
                    t_fall = -1.0;
                end
            end
        end
    end
endmodule
