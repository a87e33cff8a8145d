# Design failures

Each failure met while building figtoa: what failed, its cause, its fix.
Block figures here come from block decks at tt, 27 C, 1.8 V unless a corner
is named; those decks are not kept in the project.

## Bias

- **Iref read low and start-up read slow through a PMOS diode load.** The
  startup bench first measured Iref in a pfet diode whose 1.2 V of Vsg at
  power-up made startup_us read 83 us. Cause: the load, not the reference.
  Fix: the bench reads a cascoded nfet copy of the reference.
- **A plain pfet_01v8 mirror had no headroom at 1.71 V.** It needs about 1.2 V
  of Vsg at 20 uA (1.4 V at ss, -20 C), which pushed the K = 4 device into
  triode. Fix: pfet_01v8_lvt 16/2 for the core's PMOS mirror.
- **ngspice's `meas avg` over a window past the end of the run gave 0, not an
  error.** Fix: the startup deck checks the run's end time and exact zeros.

- **The threshold followed the constant-gm current over the crossed corners
  (design review D2).** Fixed code c0 + 15 gave 4.1 fC at ss, 85 C, 1.71 V with
  low-ohmic resistors (above the 3.6 fC top of the staircase in
  `signoff sim build/xc/xc.toml threshold`, a scratch configuration with the 16
  crossed corners). Cause: the step Ilsb*R_D followed Iref*R_D, and Iref of the
  constant-gm core runs from 13.4 to 28.0 uA over the crossings (startup bench),
  while the signal's mV/fC falls about 10% with low-ohmic resistors. Fix: the
  DAC's units hang from vbr, a VDD/5-over-Rx current (Rx of the same material as
  R_D), so the step is VDD/5 * R_D/(8 Rx) and no longer follows the resistor
  corner; threshold 3.25 fC at that crossing (scratch run, before the other
  fixes of this round).
- **A vbr diode of another geometry than the DAC's units gave the step a
  temperature slope.** With a 4/1 vbr diode and the DAC's 2.88/8 units the step
  ran from 5.75 mV (85 C) to 6.97 mV (-20 C) over the crossings. Fix: the vbr
  diode is 8 units of 2.88/8; the step then runs 5.8 to 6.5 mV, following VDD.
- **The gain stage on vbr as well lost its gain when hot.** Tried so that its
  baseline drop I*R_D would stop following 1/R (D7): its gm*R_D then follows
  sqrt(R) and the mobility, and the signal fell to 27.4 mV/fC at ss, 85 C,
  1.71 V, low-ohmic (35.6 at tt), moving the threshold by +18%. Fix: the gain
  stage stays on the constant-gm vbn, which holds its gm*R_D; D7 is mended in the
  discriminator.

## TIA

- **A tuning parameter named `nf` set the follower's finger count.** The
  follower was simulated at 1/16 of its width (Vgs 1.09 V). Fix: renamed; the
  cell uses fixed numbers.
- **The cascode gate straight on the shared vcn line.** The cascode's source
  kicked vcn and the vcn branch added 0.5 mV rms at the output. Fix: local RC
  filters on vbn and vcn inside the TIA.
- **Slow settling after power-up.** A 3.2 pF filter on the PMOS source's gate
  took 2.3 us to settle after the supply ramp. Fix: 1 pF, 1.2 us.
- **A floating node in the loop bench's first stand-in load.** The node between
  the coupling MIM and the gate capacitance had no DC path; the operating
  point fell back on gmin stepping. Fix: the loop bench now loads the TIA with
  the gain stage itself.
- **Tian's two runs did not see each other's vectors.** Each .ac run makes a
  new plot. Fix: the loop bench names the first run's vectors as ac1.<vector>;
  the probe's orientation and formula were checked on a toy loop against its
  analytic loop gain.

## Gain stage and DAC

- **Bandwidth of 390 MHz.** The DAC's 0.25 mA bounds Ilsb, so R_D >= 2.4 kOhm,
  and R_D into ~150 fF gave 390 MHz. Fix: a 2.7 pF MIM across the degeneration
  resistor; 3.4 pF overshot at the res/cap-high corner (a 3.3 mV dip after the
  pulse), 2.7 pF gives >= 552 MHz at every corner with no dip.
- **Stage current drifted with temperature (R6).** With a divider ratio of 0.9
  to 0.967 the current ratio moved +/-7%; at ss -20 C the baseline rose to
  1.34 V and the DAC units kept only 0.22 V. Fix: ratio 0.99 (+/-3.5%); the
  units keep 0.34 V at ss -20 C 1.71 V.
- **Crosstalk on the shared vcn.** The cascode kicked the bias's weak vcn and a
  second stage on the line changed the gain by about 2%. Fix: a local RC filter
  on vcn on each side.
- **A slow tail on ref after a code change** (0.1 to 0.25 step for 100 to
  300 ns). Causes: the pedestal's drains kicked vbn, and ref reached the
  replica's gate through a short-L cascode. Fix: a cascode on the pedestal and
  L = 0.3 um cascodes; the tail is under 0.04 step 100 ns after a change.
- **A low-Vt dump switch pulled a dumped unit's drain to ~0.6 V**, so each
  code change threw charge into ref. Fix: a regular-Vt dump switch whose Vsg
  holds the drain near ref's level.

## Discriminator

- **Preamp straight into a push-pull OTA with L = 0.15 um mirrors.** The OTA's
  gain of ~6 left its balance level off the inverter's trip: +6 mV of
  systematic offset, and 10 mV of overdrive did not fire. Longer mirrors and a
  strong cross-coupled pair cured the offset but made 870 ps of delay. Fix: a
  resistively loaded second stage, a small OTA with bleeds on its diodes, and a
  low-trip first inverter: 6 mV least firing overdrive, ~490 ps delay.
- **A keeper inverter against runt pulses** added 1 to 3 mV of hysteresis and
  150 to 300 ps of delay; dropped.
- **Hysteresis of 2.8 mV, one mismatch sample at 3.26 mV** (above 3.2 mV).
  Fix: the hysteresis source from W = 0.8 to 0.7 um: 2.58 mV at tt, at most
  3.02 mV over 20 mismatch samples.
- **An operating point inside the hysteresis window lands on the comparator's
  metastable point** (ff_cold, inp = inn: hit at 0.95 V, preamp gain 0.036).
  Fix: the jitter bench sets `.nodeset v(hit)=0` (the state on the baseline
  below the threshold) and fails if hit is not low at its .noise point.
- **Dynamic threshold above its budget.** Small pulses need 3.5 to 4.9 mV
  more than the slow trip point (0.10 to 0.14 fC against the plan's 0.1 fC).
  Systematic, spreading ~0.04 fC over the corners; not fixed, the trimmed
  threshold holds its rows (README).

- **The preamp's tail left saturation at hot, low-ohmic corners (design review
  D7).** The gain output's baseline falls to 0.81 V at fs, 85 C, 1.71 V,
  low-ohmic; the 40/1 tail mirrored from vbn kept 0.14 V across it against a
  Vdsat of ~0.25 V. Cause: the tail's W/L of 40 (fixed by its 1:10 ratio to the
  4/1 bias diode) and the constant-gm current, 1.5 times its typical value
  there. Fix: the tail is 200/0.5 (W/L 400) with its own 20/0.5 diode fed by a
  copy of the vbp diode: Vdsat 0.095 V against 0.141 V of Vds at that crossing
  (scratch DC deck, --schematic).

## Logic

- **Single-sample decisions raise false errors under baseline noise.** The
  plan's search sampled `hit` once per trial and confirmed at c0 - 1 and c0.
  With 3 mV rms of baseline noise against a 6.3 mV step, the logic's own bench
  (`make logic-bench`, 200 searches at random baseline positions) gave 77 false
  err in 200. Cause: near the toggle point a single sample is wrong often, and
  both confirmation codes sit next to the toggle point. Fix: each decision is a
  majority of N_VOTE = 15 samples (18 false err in 200 with the old confirmation
  codes), and the confirmation moved to max(c0 - 2, 0) and c0 + 1, one step
  clear of the toggle point (0 in 200).
- **The reset test counted known outputs as unknown.** Icarus 13's
  `$isunknown` on a concatenation `{code, done, err}` returned true with every
  bit known. Fix: the bench tests `(^{code, done, err}) === 1'bx` instead.
- **The reset test saw unknown outputs before the first clock.** A reset that
  starts at 0 (`logic rst_n = 0`) gives no negedge, so the asynchronous reset
  branch never ran before the first clock. Fix: rst_n starts unknown and is
  driven low at 1 ns, as at power-up.

## Benches

- **Control-language bookkeeping was lost between analyses.** ngspice puts a
  `let` vector into the current plot; each `op` makes a new plot, so a search
  loop's register vanished when that plot was dropped. Fix: the jitter bench
  keeps its bookkeeping in the const plot and moves each operating point's
  result there through a string variable.
- **`vdd` in the control language was the node, not the supply value.** After
  a transient, `vdd` names the node voltage vector. Fix: the benches carry the
  supply value as `vnom` (`.csparam vnom={vdd}`).
