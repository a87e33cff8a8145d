# figtoa review table

Each finding of the plan's design review (R1 to R11), and each case of the
second review of the plan (C1), with the test or run in the project that
shows it and what that run gave. Unless a line says otherwise the figures are
from the CI run of commit 2dab3ff (`.ci/run`, whose `signoff run
signoff/figtoa.toml` runs every bench), on the schematic (every block as
first-cut transistors, estimated wire loads), at tt, 27 C, 1.8 V; the same
run's figures at every corner are in the README.

| id | finding | test or run that shows it | what it gave |
|---|---|---|---|
| R1 | jitter's noise and slope must be read at one preamp operating point | `jitter` bench: a DC binary search finds the toggle code c0 (preamp output changes sign on the baseline); .noise at c0 with `hit` checked to sit low (not on the comparator's metastable point); .tran of 8 fC at c0 + 15; both at the preamp's differential output pa_p - pa_n | code_noise = 24, code_tran = 39; preamp output at the noise point -10.7 mV (within the +/-10 mV over which its gain is flat to 1%, block deck of the discriminator); sigma_v 36.4 mV, slope 1.20 mV/ps, jitter 30.2 ps at tt; worst 34.5 ps at ss_hot (sigma_v 37.5 mV, slope 1.09 mV/ps). The short deck comparing the preamp's incremental gain at both operating points is not in the project: the disc block deck (not kept) gave 0.67 of the balanced gain at -105 mV, which is the error R1 describes |
| R2 | the search ends one code low; codes 0 and 63 never tried | rtl/figtoa_cal.sv: c0 = register + 1, each trial from code 0, confirmation, err for code 63 and c0 + N3 > 63; logic bench (`make logic-bench`) with toggle codes 0, 1, 24 (three baseline positions), 48, 49, 63 and a channel that always fires; row `toggle` | logic bench: every case as wanted (rtl_failures = 0); threshold bench: toggle_target 24, search's c0 24, toggle_error_lsb 0 at all four corners |
| R3 | the search must not start before the AC coupling settles | the logic waits T_SETTLE = 128 clocks (3.2 us) after reset; every whole-channel bench starts from a 1 us supply ramp with reset released at 1.2 us | channel bench: done at 8.60 us, code 39, err 0, one hit for 8 fC, at all four corners |
| R4 | the mismatch bench must hold the gain stage and replica | `mismatch` bench: the whole IP (bias, TIA, gain with replica, DAC, disc) and the same logic from a supply ramp, mismatch on every device, 20 samples | threshold_fc from 3.00 to 3.25 fC over the 20 samples (codes 37 to 42), threshold_untrimmed_fc sigma 0.21 fC |
| R5 | the threshold bench needs a code sweep, and a dense staircase lowers the baseline | the logic's `override` and `code_in`; the threshold bench sweeps code 0 then 18..30 under override (50 ns each), then sends lone charges 200 ns apart in 0.05 fC steps | toggle_target 24; threshold_fc 3.00 fC. The run with double spacing is not made yet: listed as `review_r5_spacing` in signoff/pending |
| R6 | the gain stage's current must follow Iref, not Vth | gain stage: divider from a tracking node (1/16 diode copy of the input device with its own degeneration, fed by a mirrored Iref); threshold bench prints gain_mv_per_fc | gain_mv_per_fc 35.6 at tt, 36.1 at ss_hot, 30.3 at ss_cold, 32.9 at ff_cold; threshold 3.00 to 3.15 fC over the corners |
| R7 | every threshold error adds on the high side | step chosen so 15 steps plus the half step, half the hysteresis and the dynamic term centre on 3.0 fC | threshold_fc 3.00 fC at tt (margin 0.50 fC to both bounds of 2.5 to 3.5 fC); 3.00 to 3.25 fC over 20 mismatch samples (least margin 0.25 fC) |
| R8 | the TIA's cascode branch must keep its headroom at ss_cold | low-Vt input and follower (follower body on its source); loop bench prints both phase margins and the voltage across R_L | tt: 79.1 deg at 6 pF, 74.9 deg at 3.4 pF, 0.597 V across R_L; ss_cold: 79.4 and 75.1 deg, 0.440 V across R_L; least over the corners 78.6 deg (ss_hot) |
| R9 | the pair budget: undershoot <= 2 mV, tail <= 0.5 mV | pair bench prints toa_shift_ps, undershoot_mv and tia_tail_mv | toa_shift 7.0 ps, undershoot 1.47 mV, TIA tail 0.0003 mV at tt; worst toa_shift 7.5 ps (ss_hot), worst undershoot 1.55 mV (ff_cold) |
| R10 | the untrimmed offset comes from the replica's resistors | one divider tap feeding both gates through their own resistors, 1 pF MIM on the tap, R_D 371 um2, input device 70 um2 | mismatch bench's threshold_untrimmed_fc: sigma 0.21 fC over 20 samples (stretch row threshold_sigma_untrimmed, 0.3 fC) |
| R11 | the benches' budgets and CI's 30 minutes | .ci/run prints its wall time | 20 min 48 s for the whole of CI (on this machine's 8 cores), 1204 s of it in the spec check |
| C1 | single-sample decisions under 2 to 3 mV rms baseline noise give false err in about 20% of good channels | logic bench: 200 searches with 3 mV rms Gaussian noise (new value every 5 ns) at random baseline positions, behavioural comparator with 2.5 mV hysteresis; row `search_noise` of signoff/figtoa.toml (at most 2 of 200) | the case held for the plan: with the plan's logic (one sample, confirmation at c0 - 1 and c0) 77 of 200 searches raised a false err; with a majority of 15 samples and the plan's confirmation codes, 18 of 200; with the majority and confirmation at max(c0 - 2, 0) and c0 + 1, 0 of 200. The plan's logic variants were run as copies outside the project |

The transistor benches have no device noise in their transients, so no
transistor bench can show C1; the logic's bench with a behavioural comparator
is where it shows.
