# figtoa review table

Each finding of the plan's design review (R1 to R11), the case of the second
review of the plan (C1) and the findings of the review of the first whole
channel (D1 to D8), with the test or run in the project that shows it and
what that run gave. The figures of rows R1 to D8 are from the schematic,
every block as SKY130 transistors with kit resistors and capacitors,
junction areas and estimated wire loads, in the CI run of commit 226736a,
before the discriminator and the DAC were drawn. The same rows' figures on
the drawn and extracted discriminator and DAC are in the README (results
tables, and the drawn-against-schematic table). Rows L1 to L3 (the drawn
cells) and F1 and F2 (planted faults) name their own runs, as do rows E1 to
E6 (the review of the drawn core).

Runs named below:
- **CI**: one run of `.ci/run` in a fresh clone with an empty HOME of commit
  226736a, on 2026-12-21 (commits after it change documents and comments
  only). Its `make check` runs
  `signoff run signoff/figtoa.toml` (the locked corners tt, ss_hot, ss_cold,
  ff_cold and 20 mismatch samples at tt) and `signoff run
  signoff/figtoa_crossings.toml` (fs, 85 C, 1.71 V, resistors and capacitors
  low: x_fs_hot_rl). The README holds the same run's tables.
- **CI (drawn)**: one run of `.ci/run` in a fresh clone with an empty HOME of
  commit c64f67d, on 2026-12-21, 27 min 56 s, with the discriminator and the
  DAC drawn and extracted: the README's tables. Rows L1 to L3, F1 and F2.
- **CI (2 cores)**: one run of `taskset -c 0,1 bash .ci/run` in a fresh
  clone with an empty HOME of commit 1b1a2c6, on 2026-12-21, on two cores of
  an 8-core machine with its other cores idle: exit 0 in 28 min 13 s, 3,067
  single-thread seconds of simulation (figtoa.toml 2,580, figtoa_crossings
  187, figtoa_dac 62, figtoa_disc 238). Rows E1 to E4 and the README's
  tables. The same command on 8d17a2a (two junction perimeters of
  figtoa_gain apart) gave the same figures to the fifth digit in 29 min
  47 s.
- **tt before and after**: `signoff sim signoff/figtoa.toml BENCH --corner
  tt` (and `mismatch --samples 20`) of every bench on the cells of 265446f,
  with the benches of 265446f and with those of 93ef7f2 (scratch copies of a
  deck where its step limit was tried first), on an 8-core machine with
  other runs beside them, so the seconds are indicative.
- **crossed scan**: `signoff sim signoff/scan/crossed16.toml BENCH --corner
  <the 16 crossings> -j 8` for each bench (ss, ff, sf, fs; 85 C with 1.71 V and
  -20 C with 1.89 V; resistors and capacitors low or high), on the cells of
  this release, with the benches as they were before they moved to the KLU
  solver (same figures at tt; at x_fs_hot_rl the large-charge shift read
  28.9 ps there against 29.4 ps in CI). Not part of CI.
- **R5 run**: `signoff sim signoff/figtoa.toml threshold --corner tt --at
  sp=400n` on this release.

Unless a line says otherwise, a figure is CI's at tt, 27 C, 1.8 V.

| id | finding | test or run that shows it | what it gave |
|---|---|---|---|
| R1 | jitter's noise and slope must be read at one preamp operating point | `jitter` bench: a DC binary search finds the toggle code c0; .noise at the code nearest the preamp's balance (c0 or c0 - 1, D5) with `hit` checked to sit at a rail; .tran of 8 fC at c0 + 15; both at the preamp's differential output pa_p - pa_n | code_noise 24, code_tran 39, preamp output at the noise point -9.9 mV; sigma_v 22.4 mV, slope 1.10 mV/ps, jitter 20.4 ps; worst 24.9 ps at ss_hot (sigma_v 24.8 mV, slope 1.00 mV/ps) |
| R2 | the search ends one code low; codes 0 and 63 never tried | rtl/figtoa_cal.sv: c0 = register + 1, each trial from code 0, confirmation, err for code 63 and c0 + N3 > 63; logic bench (`make logic-bench`, run by signoff as bench `logic`) with toggle codes 0, 1, 24 (three baseline positions), 48, 49, 63 and a channel that always fires; row `toggle` | logic bench: every case as wanted (rtl_failures = 0); threshold bench: toggle_target 24, search's c0 24, toggle_error_lsb 0 at all four corners; 0 at x_fs_hot_rl |
| R3 | from a discharged chip, the search must not start before the AC coupling settles | the logic waits T_SETTLE = 128 clocks (3.2 us) after reset; every whole-channel bench starts from a 1 us supply ramp with reset released at 1.2125 us (half a clock from an edge) | channel bench: done at 8.60 us, code 39, err 0, one hit for 8 fC, at all four corners. The gain stage's high-pass tau is 217 to 361 ns over 20 corners (gain cell's header), so T_SETTLE is 8.9 tau of the slowest; since E4's change 379 ns at ss_cold, the slowest (scratch .ac), 8.4 tau |
| R4 | the mismatch bench must hold the gain stage and replica | `mismatch` bench: the whole IP (bias, TIA, gain with replica, DAC, disc) and the same logic from a supply ramp, mismatch on every device, 20 samples | threshold_fc from 2.85 to 3.30 fC over the 20 samples; threshold_untrimmed_fc sigma 0.193 fC. CI (2 cores), with the sweep and the trim's terms of E1: 2.80 to 3.25 fC, untrimmed sigma 0.285 fC |
| R5 | the threshold bench needs a code sweep, and a dense staircase lowers the baseline | the logic's `override` and `code_in`; the threshold bench sweeps code 0 then 18..30 under override (50 ns each), then sends lone charges 200 ns apart, 1.8 to 4.2 fC; the R5 run doubles the spacing | toggle_target 24; threshold_fc 2.95 fC at 200 ns and at 400 ns spacing (the staircase's step is 0.05 fC); the gain output's baseline before the 3.6 fC pulse 1.1523 V against 1.1528 V, 0.5 mV or 0.014 fC at 35.0 mV/fC: < 0.02 fC |
| R6 | the gain stage's current must follow Iref, not Vth | gain stage: divider from a tracking node (1/16 diode copy of the input device with its own degeneration, fed by a mirrored Iref); threshold bench prints gain_mv_per_fc | gain_mv_per_fc 35.1 at tt, 36.8 at ss_hot, 32.2 at ss_cold, 31.8 at ff_cold; threshold 2.70 to 3.35 fC over the corners |
| R7 | every threshold error adds on the high side | step and N3 chosen so 15 steps plus the half step, half the hysteresis and the dynamic term centre on 3.0 fC; Rx in the bias sets the step, centred between the corners and the mismatch samples | threshold_fc 2.95 fC at tt (margin 0.45 fC to 2.5 and 0.55 fC to 3.5); 2.85 to 3.30 fC over 20 mismatch samples (least margin 0.20 fC, to 3.5) |
| R8 | the TIA's cascode branch must keep its headroom at ss_cold | low-Vt input and follower (bodies on their sources), cascode biased from a replica, PMOS sources on a filtered rail; loop bench prints both phase margins and the cascode branch's room (`signoff sim signoff/figtoa.toml loop --corner tt,ss_hot,ss_cold,ff_cold`, this release) | phase margin 77.2 deg at 6 pF and 70.4 deg at 3.4 pF at tt; least 75.9 and 68.3 deg at ss_cold (CI); room from the filtered rail to o1 0.92 V at tt, 0.80 V at ss_hot, 0.82 V at ss_cold; 0.34 to 0.36 V across the cascode (loop run) |
| R9 | the pair budget: undershoot <= 2 mV, tail <= 0.5 mV | pair bench prints toa_shift_ps, undershoot_mv and tia_tail_mv | toa_shift 4.7 ps, undershoot 1.05 mV, TIA tail 0.007 mV at tt; toa_shift -1.8 to 5.4 ps, undershoot at most 1.14 mV (ff_cold) over the corners. CI (2 cores), the pair bench settled at the trim code in two 38 ns records of 10 ps steps (E3): toa_shift 3.5 to 4.6 ps, undershoot at most 1.17 mV (ff_cold), TIA tail at most 0.009 mV |
| R10 | the untrimmed offset comes from the replica's resistors | one divider tap feeding both gates through their own resistors, 1 pF MIM on the tap, R_D 371 um2, input device 70 um2 | mismatch bench's threshold_untrimmed_fc: sigma 0.193 fC over 20 samples (stretch row threshold_sigma_untrimmed, 0.3 fC) |
| R11 | the benches' budgets and CI's 30 minutes | .ci/run prints its wall time; the staircase benches stop the clock after the search, the transient decks use KLU, the start-up bench takes steps of up to 500 ns (docs/failures.md, Benches) | CI 21 min 53 s on an 8-core machine: 1132 s in the spec check of figtoa.toml, 148 s in that of figtoa_crossings.toml. The CI of the release before took 1839 s where CI runs. CI (2 cores): 28 min 13 s on two cores, 3,067 single-thread seconds (E3) |
| C1 | single-sample decisions under baseline noise give false err | logic bench: 1000 searches at random baseline positions with noise band-limited as the circuit's; row `search_noise` (at most 10 of 1000) | with the plan's logic (one sample, confirmation at c0 - 1 and c0) 77 of 200 searches raised a false err at 3 mV (first run, copies outside the project); now 5 of 1000 end more than one step off and none raises a false err at 9.6 mV |
| D1 | the search was tested against a third of the circuit's noise | logic bench at 9.6 mV rms, the first-cut circuit's worst .noise of gout - ref over 20 corners (9.54 mV), band-limited as that circuit's (150 to 560 MHz), 6.3 mV step, 2.5 mV hysteresis, row search_noise; the noise bench prints this release's own figure, noise_circuit_mv | confirmations moved two steps out, max(c0 - 3, 0) and c0 + 2: 0 false err and 5 searches more than one step off in 1000 (search_noise_misses = 5); the old codes gave 54 in 2000. This release's circuit noise: 5.50 mV at tt, 4.57 to 6.26 mV over the corners (CI), 6.26 mV worst of the 20 (crossed scan, ss_hot), so the logic bench's case is the harsher |
| D2 | at crossed corners the threshold neared its upper limit | row threshold_margin (2.3 to 3.7 fC) at the four corners; row threshold_crossed at x_fs_hot_rl; the crossed scan of the threshold bench | cause: the DAC's step Ilsb x R_D followed Iref x R_D of the constant-gm core; fix: the DAC's units hang from vbr, VDD/5 over Rx (res_high_po, as R_D), so the step is VDD/5 x R_D/(8 Rx). Threshold 2.70 to 3.35 fC over the four corners, 3.20 fC at x_fs_hot_rl (CI); 2.70 (ss_hot, fs 85 C high-ohmic) to 3.35 fC (ff_cold, sf -20 C low-ohmic) over the 16 crossings (crossed scan), against 2.9 to 4.1 fC before; 2.85 to 3.30 fC over 20 mismatch samples |
| D3 | a large charge shifted the next pulse's ToA by more than the jitter | `large` bench: from a settled operating point at c0 + 15, a lone 8 fC pulse, 8 fC 25 ns after 100 fC, 8 fC 25 ns after 40 fC; rows large_charge (four corners) and large_charge_crossed (x_fs_hot_rl) | fix: the gain stage's gate bias element saturates (weak-inversion nfet, bootstrapped, Widlar sink for tau) and the TIA's quiet node has 29 pF. After 100 fC: 16.3 ps at tt, 11.6 to 17.7 ps over the corners, 29.4 ps at x_fs_hot_rl (CI; 0.6 ps from the 30 ps limit); after 40 fC: 10.0 ps at tt, 6.7 to 10.7 ps, 17.1 ps at x_fs_hot_rl; 11.2 to 28.9 ps after 100 fC over the 16 crossings (crossed scan); +65 ps at tt before |
| D4 | fast supply steps became signal | `supply` bench: +/-10 mV supply steps with 1 ns edges through the supply source, TIA included (peak of gout - ref; ToA of 8 fC 5 ns after), and +/-50 mV with no charge; rows supply_peak, supply_toa, supply_hits and their _crossed rows | fix: the TIA's R_L to a quiet node, its PMOS sources on a filtered rail, the follower's drain filtered; the gain stage's Cref 1 pF to vdd. Peak 1.84 mV at tt, at most 2.15 mV (ss_hot), 2.46 mV at x_fs_hot_rl; ToA shift -0.8 ps at tt, at most 1.13 ps, -3.89 ps at x_fs_hot_rl; no hit after +/-50 mV at any of them (CI). Before: 43 mV and 16 to 18 ps |
| D5 | three benches could not show their rows at every corner | threshold staircase 1.8 to 4.2 fC (37 pulses); jitter bench's .noise at the code nearest balance (prints preamp_offset_at_noise_mv); start-up bench is the whole IP twice (fast and slow ramps) with its sensor, code inputs and hit's buffer | staircase spans the row's window at every corner; preamp output at the noise point -13.6 to -7.5 mV over the four corners (CI), -13.7 to +18.0 mV over the 16 crossings (crossed scan), against 35 to 42 mV before; start-up iref_ua 18.5 uA at tt, least 12.9 uA at ss_cold |
| D6 | the jitter was set inside the TIA | jitter bench with its per-device .noise (`noise ... 1`) for each attempt; stretch row jitter_stretch | three recorded attempts (docs/failures.md, TIA), the third kept: 400/0.15 low-Vt input at 1.5 mA, R_L to a quiet node, diode level shift. Jitter 20.4 ps at tt (stretch row met; 30.2 ps before), 16.7 to 24.9 ps over the corners; power 5.77 mW at tt |
| D7 | the discriminator's tail left saturation at hot, low-ohmic corners | jitter bench prints tail_vds_v at its .noise point; jitter_crossed row at x_fs_hot_rl | fix: the tail is 200/0.5 on its own diode fed by a copy of the vbp diode. Tail Vds 0.47 V at tt, least 0.32 V (ss_hot) over the corners, 0.129 V at x_fs_hot_rl (CI) against a Vdsat of 0.095 V there (scratch DC deck, --schematic, not kept); 0.129 V is also the least over the 16 crossings (crossed scan) |
| D8 | noise against 2.5 mV of hysteresis might double-fire a pulse | `noise` bench: seeded trrandom noise at the sensor sized so that gout - ref carries the circuit's own .noise figure; 12 pulses of 5 and 8 fC; rows noise_double_fire, noise_missed, noise_baseline_hits | no pulse fired twice, none missed, no hit on the baseline at the four corners (CI) and at the 16 crossings (crossed scan); the transient's noise 5.59 mV against 5.50 mV of .noise at tt |
| L1 | the drawn discriminator decides later, and the threshold rose | discriminator's block deck (benches/disc_block.sp prints delay_ps: 20 mV of overdrive) on the schematic, the extraction, and the extraction with one group of nets' wiring capacitors removed (scratch copies, not kept); threshold bench at tt with Rx of 56.2, 61.8 and 63.3 um (`signoff sim signoff/figtoa.toml threshold --corner tt`, drawn cells) | delay 475 ps schematic, 983 ps first drawing, 467 ps with its wiring capacitors removed; the OTA's nets 225 ps of it, s2 159, cb and hit 130, pa 76. Redrawn compact: 925 ps. Threshold at tt on the drawn cells 3.25 fC with Rx 56.2 um (the schematic's centre), 2.95 fC with 61.8 um (kept, the R7 recipe), 2.90 with 63.3 um. docs/failures.md has the runs |
| L2 | large_charge_crossed (D3 at the worst crossing) misses by 0.7 ps on the drawn discriminator | large bench at x_fs_hot_rl: drawn against schematic discriminator and DAC, and with groups of wiring capacitors removed (scratch copies of the configuration, not kept); three layout and circuit attempts | 30.7 ps against 30 (29.3 ps schematic discriminator, 29.2 ps with only the DAC drawn, 29.3 ps with pa_p/pa_n's wiring capacitors removed); attempts: compact redraw 30.7, OTA currents doubled 30.9, preamp outputs 16.1 to 14.2 fF 30.7. On the pending list (figtoa_crossings:spec:large_charge_crossed); the locked row large_charge is met at the four corners |
| L3 | CI's budget with the drawn cells | `signoff run signoff/figtoa.toml` on the first drawings (spec check 2482 s against 1132 s on the schematic, 8 cores); the DAC's block deck with dummies or wiring capacitors removed (scratch copies) | the DAC's extraction had 438 MOS against 256 (two-finger PMOS units, 110 dummies); dummies 23 % and wiring capacitors 11 % of the DAC block's run. Fix: one-finger PMOS units and dummies; in the channel benches' netlist (layout/reduce_extracted.py) the dummies (all four terminals on one net) dropped and identical parallel fingers folded into m = N with the kit's mult = N (summing their widths instead moved the threshold to 3.9 fC: the kit's models are binned by width); short configurations beside figtoa.toml in `make signoff` (since E3, one configuration after another with all cores). A threshold and a jitter run at tt, side by side on an idle machine: 174 and 145 s reduced extraction, 165 and 122 s schematic. CI's wall time is in the README |
| F1 | planted circuit fault: the hysteresis source XP11 sized four times (2.8 um for 0.7 um), in the schematic and the layout script alike | [[fault]] disc_hysteresis_source in signoff/figtoa_disc.toml: tests/faults/disc_hysteresis_source.patch, then `make layout`; row disc_hysteresis of the discriminator's block deck | caught: the copy's LVS still matches and the hysteresis row fails (CI (drawn): faults 2 of 2) |
| F2 | planted layout fault: the input quad's cross-connection broken (the lower-right A quadrant's drain routed to pa_p) in the layout script | [[fault]] disc_quad_cross in signoff/figtoa_disc.toml: tests/faults/disc_quad_cross.patch, then `make layout`; check lvs | caught: LVS of the copy fails (CI (drawn)) |

| E1 | the trim leaves a threshold spread that the search cannot see | mismatch bench: after the search, a sweep of 13 codes around each sample's own toggle code (toggle target and error, row toggle_mismatch), the DAC's step over the trim's 15 codes, the chain's gain at 3.6 fC and the TIA's part of it; docs/trim_spread.py splits the spread into toggle error, step, gain, the comparator's term D (hysteresis and dynamic, with the quantization, which is uniform over one step) and the staircase's rounding; scratch .op of the gain stage per sample and per-device offsets at tt (docs/failures.md) | before (tt before and after, the 20 CI samples of 265446f): 2.80 to 3.40 fC, sigma 0.139 fC; gain 0.092 fC (gain 3.05 % sigma: gain stage 2.30 %, TIA 1.23 %), quantization 0.047, D 0.042, toggle error 0.038 (one sample one code low), step 0.035, staircase 0.014. Largest term fixed: the gain stage's current (4.9 % sigma, d ln gain / d ln I = 0.43) from its tracking chain's small devices; four times their area and current. CI (2 cores): 2.80 to 3.25 fC, sigma 0.121 fC; toggle error 0 in all 20; gain 0.073 fC (2.42 %: gain stage 1.36 %, TIA 1.23 %), quantization 0.047, D 0.033, step 0.037, staircase 0.014; D is 16.4 mV (0.48 fC) on average. Row threshold_mismatch_margin (2.7 to 3.3 fC) met; a second seed set (`--seed 2`): 2.85 to 3.20 fC, sigma 0.092. What is left of the gain stage's current follows Iref of figtoa_bias (corr 0.91), the next term to take |
| E2 | parasitics that the schematics leave out | estimated elements in figtoa_tia and figtoa_gain: MIM bottom plates on signal nodes (Magic's met3 figures; XCC turned over, its 25 fF on the TIA's output; Cls's 17 fF on o1; XCN's 1.9 fF on g and gr alike) and the isolated p-wells' junctions (a local model of the kit's pw2dn without its series resistance: 78 fF on out, 13 on o1, 14 on r1, 12 each on g, gr and the tap); the gain stage's deep n-wells on a filtered vdd; rows rerun | `signoff sim signoff/figtoa.toml loop supply large jitter --corner tt` on the cells before and after: phase margin 77.2 -> 75.1 deg (6 pF), 70.4 -> 67.2 (3.4 pF); supply_peak 1.81 -> 2.11 mV with the deep n-wells on vdd, 1.84 mV on the filtered rail; large_charge 16.6 -> 16.7 ps; jitter 20.6 -> 20.5 ps. CI (2 cores): phase margin >= 73.5 deg (ss_cold; 64.5 deg at 3.4 pF), supply_peak <= 2.15 mV (2.48 mV at x_fs_hot_rl), jitter 16.3 to 25.4 ps, large_charge 11.0 to 17.6 ps |
| E3 | CI fits an 8-core machine only | burst and pair start settled at the trim code (benches/lib/settled.inc), records as long as the rows need, steps of at most 5 ns where the search runs, the noise source held 400 ps; configurations one after another with all cores; .ci/run prints the simulations' single-thread seconds (.ci/sim_seconds.py); each bench's figure at tt before and after (README, "Benches before and after") | tt before and after: every figure the same except burst's ToT (tot_step_min 0.351 -> 0.319 ns) and pair's shift (6.4 -> 4.5 ps), where the ramp benches' 1 ns steps had put ToAs about 10 ps and ToTs up to 40 ps off records in 50 and 10 ps steps; benches at tt 749 -> 404 s (all ten in one `signoff sim signoff/figtoa.toml ... --corner tt -j 8`, 265446f's against this round's cells and benches). CI (2 cores): exit 0 in 28 min 13 s, 3,067 single-thread seconds |
| E4 | a large charge at the worst crossing missed by 0.7 ps | fourth attempt, a circuit change: R_X of the gain stage's Widlar 240 -> 256 um (I_F ~5 % lower, less charge stored on the coupling while g swings); row large_charge_crossed | CI (2 cores): 29.5 ps at x_fs_hot_rl (limit 30), off the pending list; large_charge 11.0 to 17.6 ps at the locked corners; the high-pass tau 379 ns at ss_cold (8 tau 3.03 us against the logic's 3.2 us), scratch .ac |
| E5 | the layout is one script for every cell | not done in this round: it belongs with the next drawn blocks (the bias, TIA and gain stage), when layout/figtoa_layout.py is split into a file of primitives and one file per cell and the split is shown to give the same GDS (LVS, DRC, extraction unchanged) | open, with the drawing of the next blocks |
| E6 | the input quad has no guard ring and shares its vss tap rail with the output inverters | not done in this round: it belongs with the next drawn blocks and the two-channel crosstalk bench, which is what would show it (a capacitance-only extraction cannot) | open, with the drawing of the next blocks and the second channel |

The transistor benches have no device noise in their transients except where
the noise bench puts a seeded source in, so the search's behaviour under
noise is shown by the logic's bench with a behavioural comparator.

## The model, the logic's bench around it and its flow (the specification built)

| id | finding or part | what was built or run | result |
|---|---|---|---|
| M1 | a real-number model with parameters from block simulations at the same corner (specification, Model; plan row `model`) | model/figtoa_model.sv (sensor trapezoid, two TIA poles, the gain stage's compression and two poles, the DAC's pedestal and step, series noise through the same poles, hysteresis, a decision on the overdrive's area plus a fixed delay); model/bench.py fits it to benches/model/chain.sp and disc.sp and compares with benches/model/toa.sp; rows model_agreement, model_threshold, model_params_current | toa_error_ps 20.35 at tt in CI (`taskset -c 0,1 bash .ci/run` on 7f425ae; at most 40; the plan's budget 20, so 0.35 ps over the budget and 19.65 ps inside the limit); 17.5 to 26.6 ps at the four corners (`make model-params`); the model's jitter at 8 fC follows the jitter bench's .noise estimate at every corner (20.9 against 20.5 ps at tt) |
| M2 | R2 and D1 on the model's channel: the logic's self-checking bench around the model | tb/figtoa_logic_tb.sv with the parameter set of the corner with the most noise (ss_hot, 5.76 mV rms): toggle codes 1, 2, 24, 47, 48 at three baseline positions, out of range 0, 49, 63 and always firing, recalibration, n3 once done, override, the trimmed channel at 1.8 and 4.2 fC, 50 noisy searches; row logic_bench. The behavioural bench (tb/figtoa_cal_tb.sv) keeps the reset test and the 9.6 mV case of D1 | 0 failures; 0 of 50 noisy searches off; reset test 0 unknown outputs; search_noise 5 of 1000 |
| M3 | the logic through the stock flow with slow and fast corners and a 5 % derate | flow/run.sh (ORFS, sky130hd, 40 MHz, CORNERS slow fast, HOLD_SLACK_MARGIN 0.1), OpenROAD on the final database per corner with openRCX | 0 routed DRC, 0 antenna; setup / hold slack 1.88 / 0.23 ns slow, 2.31 / 0.14 ns fast |
| M4 | planted faults in the model's figures and in the logic (R11: the model fault's rerun counted) | gain_coupling_cap (the gain stage's coupling MIM drawn 15 x 15 um) through the model bench; logic_c0_register (code = register + n3) through the logic bench | both caught in CI: model_threshold 4.78 fC (2.5 to 3.5), logic_bench 19 failures; with disc_hysteresis_source and disc_quad_cross, four of four. The fault runs are in the CI's single-thread total: `taskset -c 0,1 bash .ci/run` in a fresh clone of 7f425ae, 37 min 50 s, 4,171 single-thread seconds (figtoa.toml's faults 233 s of wall time) |
| M5 | register interface | n3 is an input of figtoa_cal (15 at the IP's top); start searches again; code, done and err are outputs; once done the code follows n3, with err while c0 + n3 > 63 | no register bank in the IP: a chip's sits above it (signoff/pending says so) |

## Review after the specification was built (G1 to G8)

Runs named below (all on the cells of commit 759177e; later commits change
documents, the datasheet's table script and comments, and add the outage
bench and its configuration, G7):
- **check (8 cores)**: `make check` (the README's test command: the
  logic, the tests, `signoff run` on every configuration in signoff/) on
  the working tree of 759177e, on an 8-core machine: every configuration
  SIGNOFF PASS, the planted faults caught (figtoa 2 of 2, figtoa2 1 of 1,
  figtoa_disc 2 of 2). `taskset -c 0,1 bash .ci/run` in a fresh clone of
  d6c5474 (the same cells and benches) with an empty HOME: exit 0 in
  56 min 43 s, 6,281 single-thread seconds, the same values.csv in every
  configuration (README, Results).
- **scan G34**: `signoff sim signoff/scan/crossed16.toml loop startup
  --corner <the 4 locked and the 16 crossed corners> -j 4`.
- **scan G6**: `signoff sim signoff/scan/crossed16.toml power_blocks
  --corner <the same 20> -j 7`.
- **crossings threshold**: `signoff sim signoff/scan/crossed16.toml
  threshold --corner x_fs_hot_rh,x_sf_cold_rl,x_fs_hot_rl -j 3` on the drawn
  discriminator and DAC.
- **block decks**: `signoff sim signoff/figtoa_dac.toml dac_block` and
  `signoff sim signoff/figtoa_disc.toml disc_block`, `--corner
  tt,ss_hot,ff_cold`, on the extracted blocks.

| id | finding | test or run that shows it | what it gave |
|---|---|---|---|
| G1 | a second channel inside `figtoa` would break the locked power row | `figtoa` stays the bias and one channel (cells/figtoa.spice), the IP that the locked rows judge; `figtoa2` (cells/figtoa2.spice) holds one bias, two channels and 95 pF of decoupling from a stated floor plan; signoff/figtoa2.toml with its own rows, among them power_per_channel (the whole figtoa2 over two, <= 8 mW at every corner) | check (8 cores): figtoa's row power 5.99 mW at tt; figtoa2's power_per_channel 5.79 mW at tt, 4.10 (ss_cold) to 7.20 mW (ff_cold) over the locked corners; both searches from one supply ramp end without err and on c0 + 15 of a DC search of the same cell within one code at every corner and in 5 mismatch samples; crosstalk rows met (README, figtoa2) |
| G2 | the model's ToT is not held to the transistors' | not in this round: it belongs with the walk correction from ToT, whose table the model's ToT would feed | open, with the walk correction |
| G3 | the vbr loop's OTA tail was in triode | figtoa_bias: the OTA folded, with a low-Vt PMOS pair (32/4), 3/1 tail, 6/8 sinks, 8/1 cascodes and a 3/4 low-Vt mirror; Rx 62.05 um for the new OTA's offset; the start-up bench prints the OTA's common source (ota_cs_v) and the tail's Vsd - Vdsat (ota_tail_sat_margin_v); the follower's Vgs corrected in its comment (0.64 V at tt) | scan G34: tail margin 0.316 V (x_sf_hot_rl) to 0.655 V over the 20 corners, 0.491 V at tt (before: -0.173 to +0.015 V, the tail in triode at 19 of 20); common source 0.86 to 1.29 V; Ir 17.899 uA at tt (17.895 before), threshold 2.95 fC at tt unchanged (check (8 cores)) |
| G4 | the datasheet stated more than was run | the loop bench runs 2 pF beside 3.4 and 6 pF and row phase_margin_2p (>= 55 deg) holds it at the locked corners; the TIA's margin at 2 pF raised (Mf 80 um, 14 fF across Rf, R_L 2.86 kOhm); the threshold bench at both extreme crossings of the first review on the drawn view, the worse (x_sf_cold_rl) held in signoff/figtoa_crossings.toml; the start-up bench prints Iref (iref_least_ua) and Ir (ir_least_ua) apart, iref_ua staying the lesser of both (the locked row) | scan G34: phase margin at 2 pF 59.5 deg worst of the 20 corners (x_ss_cold_rl; 52.9 deg before at x_ss_cold_rh), 61.7 to 66.6 deg at the locked corners (check (8 cores)); at 6 pF 75.0 deg worst. crossings threshold: 2.90 fC at fs, 85 C, high-ohmic, 3.20 fC at sf, -20 C, low-ohmic, 3.20 fC at x_fs_hot_rl; check (8 cores): threshold_crossed 3.2 fC at both held corners. Iref / Ir at tt 18.53 / 17.90 uA, least 12.92 (ss_cold) / 14.62 uA (ss_hot) |
| G5 | two headers described a 3 pF reference that is now 0.97 pF | cells/gen/dac_header.txt (and cells/dac.spice from it) and cells/disc.spice's header corrected, the spike, settling and kick written beside the ref switches, the drivers and the pair; dac_block prints the spike of the search's code steps and the settling, disc_block the kick on inn and its cost; the crosstalk bench of figtoa2 prints the spike on the other channel's ref while one channel's code steps | block decks: the spike when 39 units turn off at once 26.6 mV, 4.3 LSB at tt (3.6 ss_hot, 5.1 ff_cold; the header said 1.6), a dip of 0.64 LSB when bits turn on; ref within 0.5 LSB in 14 to 32 ns at tt (at most 43 ns, ss_hot), inside the search's 100 ns hold; the kick on inn 0.65 mV at tt (0.57 to 0.74), 4.6 ps of delay or 0.44 mV of threshold. check (8 cores): the other channel's ref 1.2 to 1.5 mV (0.22 to 0.25 LSB) while a code steps as a search steps it, no hit |
| G6 | supply power reached 8.0 to 8.3 mW at hot crossings with low-ohmic resistors | power at the 20 corners with power by block; the TIA's split current (1.1 mA at tt), its level shift and cascode replica on vbr (VDD/5 over a res_high_po, nearly flat over temperature and the resistor corner) instead of the constant-gm vbn, which bought gm where the jitter has room; row power_crossed (<= 8 mW at x_fs_hot_rl) in signoff/figtoa_crossings.toml | scan G6: worst 7.54 mW at x_fs_hot_rl (bias 0.51, TIA 4.03, gain stage 1.76, DAC 0.30, discriminator 0.94 mW), 8.29 mW there before; next x_ff_hot_rl 7.51, ff_cold 7.44 mW (the cold corners rose: ff_cold 7.19 before); tt 5.99 mW. check (8 cores): power_crossed 7.55 mW (the channel bench, after the search), jitter 25.2 ps at ss_hot (worst), 17.6 ps at x_fs_hot_rl, large_charge_crossed 29.0 ps |
| G7 | after a supply interruption, the coupling keeps its charge and an early search trims on a moving baseline | rst_n or start 40 us after vdd returns (datasheet, The logic); rows outage_* | met at the four corners, 1, 5 and 50 us off (CI) |
| G8 | the documents gave 7.54 mW as the worst supply power over the stated ranges | the 16 crossings pair 85 C with 1.71 V only; at 85 C, 1.89 V (not run) ff, low-ohmic exceeds 8 mW | documents corrected |
