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

- **The threshold's spread over mismatch samples came from the bias core.**
  After the DAC moved to vbr, 20 samples at tt gave 2.65 to 3.50 fC after trim
  (`signoff sim signoff/figtoa.toml mismatch --corner tt`), against 3.00 to
  3.25 fC before. Cause: the chain's mV/fC varied +/-8% from sample to sample,
  and a scratch deck that shifted one device's Vth by 2 mV at a time found the
  core's 4/1 diode, which was also the vbn output, moving it by 4.3% (it moves
  Iref and vbn against every consumer); the DAC's step had shared that diode
  before, which hid it. Fix: the core is 8/2 and 32/4 devices, and vbn comes
  from its own diode of four 4/1 units fed by four copies of the PMOS mirror;
  the same deck then gives 2.8% for the core's diode, whose Vth sigma is half.
- **The vbr OTA's offset was 7 mV (sigma over 10 samples)** with an 8 um2 PMOS
  pair and a 4 um2 NMOS mirror: 2% of Ir. Fix: 32 um2 pair, 16 um2 mirror
  (3 mV, step within +/-2%).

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

- **Noise (design review D6): the input capacitance, not the input device's gm.**
  The 600/0.35 input device had 1.0 pF of gate and about 1.7 pF of Miller
  capacitance (its drain node had a gain of 8 into a 0.2 mA cascode), so Cdet
  was 58% of what the series noise works against; jitter 30.2 ps at tt
  (jitter bench). Three recorded attempts, each with the jitter bench at tt and
  its per-device .noise (`noise ... 1`):
  1. 400/0.15 lvt input at 1.5 mA, 0.35 mA in the cascode from a PMOS source,
     R_L returned to a node held only by a MIM: 19.4 ps (input device 77% of the
     noise power, Rf 4.8%). Not kept: 28.9 dB and 5.1 mV/fC moved the
     threshold, the PMOS source went into triode at ss_cold, and the supply
     step left 1.8 mV at the output.
  2. R_L 3.3 kOhm, lvt L = 0.3 cascode, PMOS sources on RC-filtered rails:
     21.5 ps (noise 26.5 mV, slope 1.23 mV/ps, 7.2 mV/fC). Not kept: the
     cascode output at 1.23 V left the PMOS source 0.05 V at ss_cold and the
     split source's mirror in triode.
  3. A diode level shift puts the follower's gate 0.54 V above the cascode
     output, a replica biases the cascode, one filtered rail feeds the sources:
     21.3 ps (input device 75.7%, Rf 4.5%, cascode 4.4%), every binding figure
     kept. Kept. With an L = 0.15 cascode the amplitude had spread 5.4 to
     7.2 mV/fC over the locked corners (threshold 2.7 to 3.55 fC); L = 0.3
     gives 6.2 to 6.9.
- **Supply steps (D4): every source and load of the core hung from vdd.** A
  -10 mV step with a 1 ns edge moved the TIA's output 9.4 mV (43 mV at the
  gain output). Fix: R_L returns to a node with only a MIM (no DC current),
  the PMOS sources sit on a rail filtered by 125 Ohm and 70 pF with their gates
  held to it, the follower's drain has its own 1 kOhm, 10 pF filter: 0.34 mV at
  the TIA output.
- **R_L's quiet node remembered large charges (D3).** With 10 pF on it, 100 fC
  swung the cascode output ~0.4 V for ~5 ns, and the node's return left
  0.36 mV at the output 25 ns later: 24.7 ps of shift of the next 8 fC pulse at
  tt, 37 ps at fs, 85 C, 1.71 V, low-ohmic (large bench). 3 and 5 pF shortened
  the memory but left 1.2 to 1.6 mV tails at the high-ohmic corners (39.5 ps
  at ss_hot, 48.5 ps at ff 85 C 1.71 V high-ohmic). Fix: 29 pF (16.2 ps at tt,
  28.8 ps at the fs crossing); the loop's margin rose to 77 deg.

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

- **Large charges (design review D3): the coupling stored each pulse's area.**
  The linear 77 kOhm gate resistor let ~6 uA into the gate while 100 fC held
  the TIA output ~0.46 V low; the gate came back ~3 mV high, 20 mV low at the
  output: +65 ps on an 8 fC pulse 25 ns later. Fix: a gate bias element whose
  current saturates: an nfet 4/1 in weak inversion (~80 kOhm at rest, at most
  ~0.43 uA), its gate bootstrapped to the signal gate by 0.1 pF and its body on
  it (isolated p-well), biased by a replica diode above the tap and a Widlar
  sink that ties tau to the poly resistor (217 to 361 ns over 20 corners).
  Failures on the way: a PMOS element with a fixed gate bias could not undo
  the start-up offset, and at cold, slow-PMOS corners its bias fell to 0.07 V
  (tau 514 to 587 ns); poly resistors feeding the bootstrapped gate stored
  charge themselves (30 ps); a keeper biased by its own diode shut the element
  off; two stacked 0.42/20 nfets had no operating point at ss_cold.
- **The gate stalled 78 mV below the tap after power-up at ss, -20 C.** The
  reworked TIA settles from a small overshoot (0.80 to 0.68 V) 2.0 to 2.4 us
  after the ramp; the bootstrapped element carried the gate down with it and
  only the nA keeper brought it back. The restorer, a comparator that ties the
  element's gate to its bias while the signal gate sits below the tap, tripped
  at 3/4 of its tail (~40 mV in weak inversion, more at ss, -20 C) and never
  engaged: the search raised err at ss_hot, ss_cold and ss, -20 C, 1.89 V,
  high-ohmic (threshold bench). Fix: trip at 5/8 of the tail (~20 mV), with a
  larger pair and mirror: the gate is within 0.5 mV of the tap at the first
  trial (4.4 us) and the search ends with err = 0.
- **Supply steps (D4) on the gain stage's side.** ref followed vdd through
  9.5 ns (3 pF to vss) while the output followed in 0.4 ns. Fix: Cref is 1 pF
  to vdd and the R_D bodies sit at vdd: 0.7 to 1.1 mV of gout - ref from this
  stage and the DAC with a quiet input (3 pF to vdd left the output's own lag,
  -1.2 mV; no Cref left the DAC's dip, +1.4 mV).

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

- **The search raised a false err on 2 to 3% of good channels at the circuit's
  own noise (design review D1).** The logic's bench had 3 mV rms; the .noise of
  gout - ref at the toggle code was 8.5 mV at tt and 9.54 mV at the worst of
  16 crossed corners (first-cut TIA). With that noise, band-limited as the
  circuit's (150 to 560 MHz), confirmations at max(c0 - 2, 0) and c0 + 1 gave
  54 misses in 2000 searches. Cause: noise puts c0 itself one code off, and a
  confirmation one step from c0 then lands on the toggle point. Fix:
  confirmations two steps out, max(c0 - 3, 0) and c0 + 2, with no clock added:
  5 of 1000 searches more than one step off, no false err (`make logic-bench`).
- **The first noisy bench took 2 minutes for 200 searches**: Icarus's
  `$dist_normal` costs ~3.6 us a call. Fix: a table of seeded Gaussian draws
  indexed by a fixed generator, and no noise drawn while the level is more than
  7 sigma from both thresholds.

## Benches

- **Control-language bookkeeping was lost between analyses.** ngspice puts a
  `let` vector into the current plot; each `op` makes a new plot, so a search
  loop's register vanished when that plot was dropped. Fix: the jitter bench
  keeps its bookkeeping in the const plot and moves each operating point's
  result there through a string variable.
- **`vdd` in the control language was the node, not the supply value.** After
  a transient, `vdd` names the node voltage vector. Fix: the benches carry the
  supply value as `vnom` (`.csparam vnom={vdd}`).
- **ngspice's `vector(n)` is 0 .. n-1, not n zeros**, so the supply bench's case
  flags were wrong at first. Fix: `0*vector(n)`.
- **The noise bench's seeded source left repeated time points**, which the
  waveform reader refuses (its scale must rise). Fix: the deck puts hit on the
  transient's 10 ps grid (`linearize`) before writing it.
- **`reset` after `alterparam` restored the code sources' DC values**, so the
  noise bench's transient first ran at code 0 (hit high throughout). Fix: the
  deck puts the code back after the reset.
- **CI took 30.6 minutes (1839 s where CI runs), over its 30.** Causes: every
  whole-channel bench ran the 40 MHz clock to its end, and each clock edge is
  a breakpoint of the analog solver (the staircases after the search ran at
  the search's cost per microsecond); the start-up bench took 20 ns steps for
  160 us (ngspice's default largest step is the print step); and the 20
  mismatch samples are half of all the work. Fix: KLU, ngspice's sparse
  solver, in the transient decks; the threshold and mismatch benches stop the
  clock once the logic no longer needs it (nclk); the start-up bench takes
  steps of up to 500 ns. One bench at tt each, old against new: threshold
  330 s to 223 s, a mismatch sample 323 s to 222 s, start-up 199 s to 20 s.
  KLU moves figures by the solvers' own difference: one of two mismatch
  samples read 3.15 fC against 3.20 fC (one step of its staircase) and ended
  its search one clock earlier with the same code; the large-charge shift at
  fs, 85 C, 1.71 V, low-ohmic read 29.4 ps against 28.9 ps.
- **The rig released reset on a clock edge.** rst_n rose at 1.2 us, the
  moment of the 48th rising clock edge; the adc_bridge saw the two crossings
  at analog time points 0.3 ns apart, so whether the logic counted that edge
  depended on the solver's steps: with KLU one mismatch sample's search ended
  one clock early (done at 8.576 us against 8.601 us, the same code). Fix: the
  reset rises at 1.2125 us, half a clock from the rising edges.
- **The loop bench still printed "the voltage across R_L" as vdd - o1** after
  R_L moved to the quiet node q, where it carries no DC current (it read
  1.12 V at tt, which is no voltage across any resistor). Fix: the bench
  prints the cascode branch's room, vddf - o1 (v_mo_room_v, 0.92 V at tt,
  0.80 V at ss_hot) and o1 - a (v_casc_vds_v, 0.35 V).

## Drawing the discriminator and the DAC (layout/figtoa_layout.py)

- **The PMOS row of the first figtoa_disc sat in the substrate.** The MOS
  template's mirrored form takes its base at the diffusion's top edge; the
  PMOS row was placed with its base at the diffusion's bottom edge, so the
  whole row hung into the channel and the NMOS row, out of its n-well.
  Extraction found vdd, vss, hit and vbp shorted through the substrate, and
  KLayout found licon and implant overlaps. Fix: the PMOS row's base is its
  diffusion's top edge (YP + w).
- **Implant and rpm spacing between neighbours.** Each device's nsdm or psdm
  (0.125 round its diffusion) left 0.35 um between devices 0.6 um apart,
  against nsdm.1's 0.38; each resistor's rpm left 0.7 um between rows and
  groups, against rpm.2's 0.84. Fix: one implant over each device row, one
  rpm, psdm and npc over each group of resistors, and 0.84 um or more
  between groups. figtoa_dac met the same (implants 0.25 um apart): one
  implant over each row there too, each tap row's running into its ring's.
- **Notches on the channel's tracks.** 0.3 um second-metal tracks with 0.32
  and 0.37 um via pads left 0.09 um notches between pads of one net (m2.2,
  met2.2), and two via2 cuts 0.1 um apart merged into one 0.3 um cut
  (via2.1a_b). Fix: 0.37 um tracks on a 0.55 um pitch, and a net's two
  vertical lines that meet one track from above and below in line.
- **The first extraction of figtoa_disc loaded the preamp and coupled the
  output into stage 2.** `signoff extract` of the first draw gave 16 fF on
  each of pa_p and pa_n (the schematic's estimate was 5 fF), 5.9 fF between
  them from adjacent tracks over 32 um, and 2.4 fF from cb (the first
  inverter's output) into s2_p on the next track: a kick from the output
  into stage 2 that opposes a decision. Fix: stage 2 and the hysteresis
  switches moved next to the preamp (pa tracks 18 um long), the loads above
  the rail come down over the preamp, vbp runs on between the pa tracks, vbn
  between the s2 tracks, and a vdd track between s2_p and cb. Extracted
  again: pa_p 16.8 fF, pa_n 16.2 fF, pa_p to pa_n 3.6 fF (the quad's own
  drain lines), cb to s2_p 0.05 fF. The jitter bench at tt on the first
  draw read 20.08 ps extracted against 20.53 ps on the schematic.
- **Single-body loads could not be interleaved.** Each load (XR1, XR2:
  res_high_po 1.41 x 12; XR21, XR22: 0.69 x 25) was one body, so the pair
  could only lie side by side between dummies. Fix: each load is two halves
  in series, interleaved A B B A. Two 5.4 um halves give 3.04 kOhm as one
  12 um body, two 11.94 um halves 12.3 kOhm as one 25 um body (a scratch DC
  deck: 278 Ohm + 230 Ohm/um at w = 1.41, 526 Ohm + 471 Ohm/um at w = 0.69),
  within 0.2 % at tt, ss and ff from -20 to 85 C.
- **The block decks' ref carried 3 pF to ground.** The channel's ref has
  the gain stage's Cref, 0.97 pF to vdd; the first block decks had 3 pF to
  ground (a figure from an older gain stage). Fix: 0.97 pF to vdd in both
  block decks.
- **The drawn discriminator decided later, and the threshold rose.** The
  first `signoff run signoff/figtoa.toml` on both drawn cells (commit
  b7eca93, the first drawings of both) gave the threshold 3.3 fC
  at tt and 3.7 fC at ff_cold (the schematic: 2.95 and 3.35), and one of the
  20 mismatch samples fired no pulse up to 3.6 fC (row threshold_mismatch,
  at most 3.5 fC, failed). Cause: the discriminator's block deck gave a delay
  of 983 ps at 20 mV of overdrive on the extraction against 475 ps on the
  schematic; with Magic's wiring capacitors removed it gave 467 ps, so all
  of it is wiring. Removing the wiring capacitors of one group of nets at a
  time took off 225 ps (the OTA's dp, dn, nd, co, ts), 159 ps (s2_p, s2_n:
  12.3 kOhm loads), 130 ps (cb, hit: 4.9 fF between them on adjacent
  tracks, and they swing in opposite directions) and 76 ps (pa_p, pa_n).
  A slower decision needs more overdrive from a short pulse, so the
  threshold's dynamic term grew by about 0.35 fC. Fixes: the cell redrawn
  compact (the tail left of the quad, stage 2 beside the OTA, the bleeds
  beside their pair, a vss track between cb and hit: cb to hit 1.0 fF, s2
  11.6 to 11.9 fF from 15 fF), which brought the delay to 925 ps; and Rx in
  the bias lengthened from 56.2 to 61.8 um, which is the plan's own recipe
  (R7: choose the step so that 15 steps, half a step, half the hysteresis
  and the dynamic term centre on 3.0 fC): threshold bench at tt on the
  drawn cells, 3.25 fC with 56.2 um, 2.95 fC with 61.8 um, 2.90 fC with
  63.3 um. The step is now about 5.7 mV.
- **Merging parallel fingers moved the DAC.** A first reduction of the
  extracted netlists for speed merged parallel devices (two fingers of a
  unit, and the DAC's 8 reference and 24 pedestal units into one device
  each): the threshold bench at tt then read 3.9 fC against 3.3 fC on
  Magic's netlist. The kit's models are binned by width, so a merged 64 um
  or 69 um device is not the sum of its 4 um or 2.88 um fingers. Fix: the
  reduction (layout/reduce_extracted.py) drops dummies, whose four
  terminals are one net and which take no part in the circuit, and folds
  only identical parallel fingers (same width, length and nets) into one
  instance with m = N and the kit's mult = N, so the binned model sees the
  drawn finger (m on a kit instance: 20 fingers of 10/0.5 gave exactly 20
  times one finger's current in a scratch DC deck).
- **CI would have taken about 45 minutes on the drawn cells.** The spec
  check of figtoa.toml took 2482 s on the first extractions against 1132 s
  on the schematic: the DAC's extraction held 438 MOS against the
  schematic's 256 (its PMOS units drawn as two fingers, 110 dummies), and
  in the DAC's block deck the dummies alone cost 23 % of the run and the
  wiring capacitors 11 %. Fixes: the DAC's PMOS units and dummies redrawn
  as one finger each (the DAC's block run 89 s to 64 s), the dummies dropped
  from the netlist the channel's benches simulate (make extracted), and
  `make signoff` runs the short configurations beside figtoa.toml. Two
  scheduling tries did not help: the short configurations on 4 cores at
  normal priority took cores from figtoa.toml's first runs (CI stopped at
  about 20 minutes with half of figtoa.toml's runs left), and listing the
  benches longest first changed nothing, as signoff orders its runs by the
  rows that read them. At the lowest priority (nice 19) they fill the cores
  that figtoa.toml leaves idle: CI of c64f67d, 27 min 56 s.
- **The crossed large-charge row missed by 0.7 ps on the drawn
  discriminator (open, three attempts).** `signoff run
  signoff/figtoa_crossings.toml` on the drawn cells gave large_charge_crossed
  30.7 ps at x_fs_hot_rl (limit 30 ps; 29.4 ps on the schematic in CI of
  226736a, the margin that the review table's D3 row named). Runs of the
  large bench at x_fs_hot_rl (`signoff sim` of scratch copies of the
  configuration, not kept): schematic discriminator with the drawn DAC
  29.2 ps, drawn discriminator with the schematic DAC 30.7 ps, so the DAC
  plays no part; on the drawn discriminator's extraction with one group of
  nets' wiring capacitors removed at a time: pa_p and pa_n 29.3 ps (the
  schematic's figure), the bias nets (tp, tg, t2, hs, vbn, vbp) 29.6, inp
  and inn 30.2, the OTA's nets 30.6, s2 30.8, cb and hit 30.8; of pa's, the
  capacitors between pa_p and pa_n alone 30.2, between pa and tp alone 30.5.
  The undershoot at the gain stage's output after 100 fC is the same in
  every case (7.41 to 7.50 mV), so the preamp's output capacitance sets how
  much of it reaches the ToA. Attempts:
  1. the compact redraw above (OTA beside stage 2, cb and hit apart): 30.7 ps;
  2. the OTA's currents doubled, in a scratch copy of the schematic and of
     the extraction (all its devices twice as wide): 30.9 ps, the lone
     pulse's ToA 0.1 ns earlier;
  3. the preamp's outputs rewired: the quad's four drain lines spread
     (0.5 to 0.95 um apart), tp taken off the quad's middle into the tail's
     drain bar, the loads' output rows moved next to the rail: pa_p and pa_n
     14.2 fF of wiring from 16.1 fF, pa_p to pa_n 2.8 fF from 3.9 fF, and
     30.7 ps again.
  The row stays on the pending list at 30.7 ps. What is left is the
  preamp's own wiring (its fingers' strips and the lines to stage 2 and the
  hysteresis switches) or the circuit: a preamp with more current into a
  lower R_L, or less undershoot from the gain stage's gate element (D3).
  The locked row large_charge is met at the four locked corners.
  Fourth attempt, kept: less undershoot from the gain stage's gate element
  (R_X 240 to 256 um, I_F ~5 % lower): 29.5 ps at x_fs_hot_rl (`signoff sim
  signoff/figtoa_crossings.toml large --corner x_fs_hot_rl`, with the
  parasitics and the tracking chain of the round below), undershoot 7.40 to
  7.10 mV; the high-pass tau rose to 379 ns at ss_cold (8 tau = 3.03 us
  against the logic's 3.2 us wait).

## Benches for a 2-core machine; the trim's spread; the missing parasitics

- **CI failed on a 2-core machine.** `taskset -c 0,1 bash .ci/run` of
  265446f ended with exit 2 after 79 min: figtoa.toml's spec check took 76
  min (8,900 single-thread seconds), and the configurations started at
  nice 19 beside it got no CPU until it ended, so every run of the crossed
  corner and of the DAC's block deck hit signoff's 30-minute time-out.
  Causes: every whole-channel bench reran the 8.6 us search from the supply
  ramp, transients stepped at most 1 ns through long quiet stretches, the
  jitter bench stepped 2 ps for 40 ns where 5 ns hold the crossing, and
  the noise bench's source was held 200 ps with 100 ps steps. Fixes: burst
  and pair start settled at the trim code (the DC search of
  benches/lib/settled.inc), steps of at most 5 ns where the search runs
  (the same codes and thresholds), the jitter record 5 ns, the noise source
  held 400 ps; `make signoff` runs the configurations one after another,
  each with all the cores. At tt the ten corner benches of figtoa.toml took
  404 s against 749 s (one `signoff sim signoff/figtoa.toml ... --corner tt
  -j 8` each, of 265446f and of this round's cells and benches), a mismatch
  sample about 85 s against 110 s (`signoff sim ... mismatch --samples 20`),
  on an 8-core machine with other runs beside them.
- **A settled burst bench in 1 ns steps put ToA 90 ps and ToT 0.5 ns off.**
  With the search's clock gone, nothing forced small steps near the pulses
  of a 660 ns record; the clock's edges had done that in the ramp benches
  (the 20 fC ToT 3.55 ns against 3.05 ns in 50 ps steps). Fix: the burst
  bench's one record at reltol 1e-4 (within 13 ps and 36 ps of the 50 ps
  record, 15 s); the pair bench, whose figure is a few ps, in two 38 ns
  records of 10 ps steps, as the large bench (4.5 ps at tt; the ramp bench's
  6.4 ps came from ToAs about 10 ps off in its 1 ns steps).
- **The trimmed threshold spread more than the search could see (design
  review E1).** 20 samples at tt: 2.80 to 3.40 fC (sigma 0.139 fC). The
  mismatch bench's new lines (step, gain, TIA gain, toggle target) and
  docs/trim_spread.py split it: the chain's gain 0.092 fC (gain 3.05 %
  sigma: gain stage 2.30 %, TIA 1.23 %), quantization 0.047, the
  comparator's dynamic term 0.042, toggle error 0.038 (one sample one code
  low), the step 0.035, the staircase 0.014. Cause of the largest: the gain
  stage's current, 4.9 % sigma over the samples (scratch .op per sample:
  its gain follows it at d ln gain / d ln I = 0.43), set by a tracking chain
  of small devices: one 4/1 copy of vbn (1.0 %/mV, 2.2 mV sigma), two 16/2
  PMOS (0.7 %/mV, 1.7 mV each) and MT at 1/16 of M1 (0.9 %/mV, 1.95 mV).
  Fix: the chain at four times the area and current (four 4/1 units, 64/2,
  MT 1/4 of M1; ~0.2 mW): the stage's current 2.7 %, its gain 1.2 %; the 20
  samples 2.90 to 3.20 fC, sigma 0.091 fC (`signoff sim signoff/figtoa.toml
  mismatch --corner tt --samples 20`; new device order, so new draws). What
  is left of the current's spread follows vbn, that is Iref of
  figtoa_bias's beta multiplier (corr 0.91).
- **The kit's isolated p-well diode broke the operating point.** Its model
  has rs = 900e-12 Ohm over the area: a single reverse-biased junction read
  30 uA at the operating point, and the gain stage's tap moved 14 mV,
  differently with each solver. Fix: a local model pwdn in figtoa_tia and
  figtoa_gain with the kit's capacitance, leakage and temperature terms
  and no series resistance (the same fF at -20, 27 and 85 C).
- **The p-wells' junctions on vdd brought supply steps to the gain stage's
  gates (design review E2).** With XN1's, XN1R's and XNB's deep n-wells on
  vdd, gout - ref after a 10 mV step rose from 1.81 to 2.11 mV at tt and
  from 2.39 to 2.80 mV at the worst crossing (limit 3). Fix: their deep
  n-wells on vdnw, vdd through 100 kOhm with 1 pF: 1.84 and 2.48 mV
  (`signoff sim ... supply`).

## The real-number model, its bench and the logic's bench around it

- **The model bench read 63 codes of the DAC's transfer at ss_hot.** Cause:
  ngspice's "dynamic gmin stepping" notes, on stderr, landed in the middle of a
  "dac" line of stdout, since both went to one file. Fix: model/bench.py keeps
  each deck's stderr in its own file; a short transfer is still an error.
- **A planted gain fault crashed the model bench instead of failing a row.**
  With the chain's gain lowered, the discriminator deck's first pulse, a fixed
  4 fC, no longer reached the threshold and the deck stopped ("did not fire").
  A crash catches nothing. Fix: the six pulses are chosen by their peaks, 30 to
  480 mV above the trim code's threshold, from the model chain fitted in the
  same run (charge_for_peak), so any gain gets them.
- **A mis-sized feedback resistor hardly moved the model.** Rf 26 % short
  (34 um for 46 um) took the chain's gain only from 35.3 to 32.5 mV/fC and the
  model's threshold from 2.80 to 3.10 fC, inside the 2.5 to 3.5 fC of the row
  model_threshold (`signoff sim signoff/figtoa.toml model --corner tt` on a
  patched copy). Cause: for a 1.2 ns pulse into 3.4 pF the TIA's amplitude is
  set by the loop and R_L, not by Rf alone. Fix: the circuit fault that the
  model must show is the gain stage's coupling capacitor drawn 15 x 15 um for
  38.7 x 38.7 um: 20.7 mV/fC, threshold 4.78 fC, row model_threshold fails
  while the model still agrees with the transistors (23.4 ps).
- **`make model-params` stopped before writing the sets it was to make.** The
  row model_params_current can't be measured before the committed sets exist,
  so `signoff sim` exited 1 and make stopped. Fix: the sim's verdict is not the
  test there; model/collect_params.py fails on any corner without a set.
- **The logic's bench around the model expected a search to end at code 16
  where it ends with err.** With the toggle code 1 and the baseline 0.2 of a
  step above it, code 0 sits inside the hysteresis window: from reset (hit
  low) it can't force a hit, the confirmation at code 0 fails, and err is the
  right outcome. The logic was right, the case's expectation wrong. Fix: the
  bench expects err wherever code 0 lies inside the set's window.
- **The first model stepped 0.1 ns on a quiet baseline, and the logic's bench
  took over a minute for 20 searches.** A first fix stepped 2.5 ns on a quiet
  baseline, and then a charge that arrived inside such a step was integrated
  as one 2.5 ns step: the model's first pulse, 3 fC, read as not firing
  (model_tb.log of `make model-params`), while the model's threshold was
  2.82 fC. Fix: on a quiet baseline (no noise, the chain at rest, nothing
  pending, hit as the baseline holds it) the model takes no step at all and
  waits for the next charge or code; the exponential factors of each step are
  computed once. 50 noisy searches and the rest take about 100 s.

## Two channels on one bias; the repairs of the review after the specification (G1 to G6)

- **One channel's hit edge rang the other channel's threshold through the
  bond wire.** The first cut of figtoa2 had no decoupling of its own behind
  the benches' package model (0.5 Ohm, 1 nH): in the crosstalk bench at tt
  (`signoff sim signoff/figtoa2.toml crosstalk --corner tt`) the quiet
  channel's gout - ref moved 3.1 mV whether the other channel took 100 or
  20 fC, and a search's code steps on one channel moved the other's ref by
  4.7 mV (0.84 of a DAC step). Cause: each hit edge and each DAC code change
  draws a charge that bounced vdd by about 4.5 mV at ~0.5 GHz, and ref sits
  on 1 pF to vdd while gout follows vdd through R_D: the disturbance was the
  edge, not the charge. Fix: a MOS capacitor of 95 pF from vdd to vss in the
  column beside the bias: 0.15 mV and 1.36 mV (0.24 step) in the same bench.
  A damped arrangement (50 pF plain and 100 pF behind ~2 Ohm of metal) gave
  0.13 and 0.85 mV for half as much area again and was left out.
- **A DC search and the logic's transient can't share one deck.** ngspice's
  d_cosim runs its Icarus image in one analysis only: an `op` before the
  `tran` printed "This VVP simulation has already run and can not be
  reused", and the instance's outputs read 0 in an `op` (scratch deck with
  override and code_in set). Fix: the two-channel search bench is a command
  bench (benches/search2/bench.py) that runs two decks through signoff's
  header and netlist, the cell first in both so that the kit's mismatch
  draws are the same cell's; the idle values of both decks agree to 0.015 mV
  at tt and in mismatch samples whose gout - ref spread by 6 mV, and the
  bench stops if they differ by more than 1 mV.
- **A $ROOT inside an included file reached ngspice unexpanded.** The
  model bench's deck writer replaced $ROOT in the deck only; the
  two-channel logic's include names its Icarus image with $ROOT, and
  ngspice read "$root/build/rtl/cal2: Unable to open input file". Fix:
  model/bench.py inlines each `.include $ROOT/...` file, expanded the same
  way (tests/test_search2_bench.py).
- **ngspice reads a dot as part of a control variable's name.**
  `alter @i.xsen$v.isig[pulse]` in the crosstalk bench lost everything from
  `$v` on ("no such device or model name i.xsen"). Fix: each device and
  probe name is a whole string variable, set once for each role.
- **The planted wiring fault first stopped the DC deck instead of failing
  a row.** With channel B's code bus reversed, B's DC toggle code read 61
  and the shared DC search stopped ("leaves no room for N3"), so the row
  read "not measured". Fix: benches/lib/settled2.inc prints the toggle codes
  and leaves the range check to the bench that puts c0 + 15 on a DAC (the
  crosstalk bench); the search bench then reads err_b = 1 and a code error.
- **The vbr loop's OTA (design review G3): four tries.** A low-Vt PMOS pair
  on the old NMOS mirror put the output drain og (~1.0 V, which XMX's gate
  needs) above the pair's gate plus |Vth|: in triode, offsets up to 61 mV. A
  wide regular-Vt pair with a low-Vt tail still needed 1.1 to 1.2 V of Vsg,
  leaving the tail -0.1 to +0.08 V of margin. A first folded cascode (8/4
  lvt pair, 8/4 sinks, 16/4 mirror) gave 4.3 mV of offset sigma (lvt PMOS
  mismatch is about twice pfet_01v8's, and the sinks ran at three times the
  pair's current) and 60 to 66 deg (the mirror's pole near 9 MHz); a 2/4
  mirror left a cascode 8 mV above its Vdsat at ss, 85 C, 1.71 V,
  low-ohmic. Kept: 32/4 lvt pair, 3/1 tail, 6/8 sinks, 8/1 cascodes, 3/4
  lvt mirror: tail margin 0.32 to 0.66 V over the 20 corners (startup
  bench), 70 to 79 deg, offset sigma 1.85 mV (scratch decks of the cell
  alone). Its offset (-0.12 mV against the first OTA's -1.66 mV) moved Ir
  by +0.45 %: Rx 61.8 -> 62.05 um holds Ir at 17.899 uA (17.895 before).
- **The TIA's split current on vbr alone broke the large-charge row at
  the worst crossing (design review G6).** Mp (1.1 mA) copied from vbr
  brought the whole IP to 7.55 mW at fs, 85 C, 1.71 V, low-ohmic (8.29 mW
  before), but the 8 fC pulse 25 ns after 100 fC came 31.8 ps late (limit
  30): less loop gain there made the 8 fC pulse slower, and the 100 fC pulse
  clipped shallower, since out's level (Vgs of Min) fell 12 mV while the
  clip's floor, set by the cascode replica on vbn, did not. Fix: the level
  shift and the replica on vbr too (30.8 ps), and the loop changes of G4,
  which make the 8 fC pulse faster: 29.0 ps (`signoff sim
  signoff/figtoa_crossings.toml large --corner x_fs_hot_rl`).
- **vbr raised the cold corners' current and cut the 2 pF margin.** Ir
  over Iref is 1.10 to 1.19 at -20 C, so Min's current rose there and the
  loop with 2 pF crossed higher: 49.8 deg at ss, -20 C, 1.89 V, high-ohmic.
  Fix: Mf halved (less Cgd on gf, which Cls ties to o1, and a smaller p-well
  on out), 14 fF across Rf (a zero at 1.06 GHz) and R_L 2.40 -> 2.86 kOhm to
  restore the amplitude: 59.5 deg worst of the 20 corners. Cf of 20 fF alone
  took 10 % off the 8 fC amplitude, which would have moved the threshold's
  centring.
- **Scratch decks run with plain ngspice disagreed with signoff's runs in
  the last digits.** signoff's runs read a .spiceinit that sets
  ngbehavior=hsa; without it the jitter at ss_hot read 25.43 instead of
  25.40 ps. Fix: scratch decks use a copy of that .spiceinit
  (SPICE_USERINIT_DIR).

## A restart after a supply interruption

- **After a supply interruption the search trimmed on an unsettled
  baseline.** With vdd off for 50 us (100 ns edges) and rst_n released
  100 ns after its return, the search ended with err and code 63 at tt, and
  on code 16 at ss_cold, 23 below the cold start's 39; after 1 us off at
  ss_cold, err, code 63 and no hit for 8 fC (benches/outage.sp, `signoff sim
  signoff/figtoa_outage.toml outage --corner tt|ss_cold --at toff=... --at
  trel=100n`). Cause: the gain stage's 3 pF coupling capacitor keeps its
  charge while vdd is at 0 V, so on the return its gate g swings away from
  the bias tap and comes back slowly: when the first trial begins (128
  clocks after reset) g sat 28 mV below the tap at tt and 18 mV above it at
  ss_cold, where the restorer, which acts only below the tap, does nothing.
  The 128 clocks of settling were sized for a start from a discharged chip,
  which is how every whole-channel bench started; no bench let the supply
  fall and return, and no document said when rst_n may be released. Fix, in
  the documents: the datasheet's rst_n row and The logic give 40 us from
  vdd's return to rst_n's release (or to a start pulse), twice the least
  that held at ss_cold for 1, 5 and 50 us off (10 us failed for all three,
  15 us for 50 us off); rows outage_code_shift, outage_err, outage_hits
  and outage_missed hold 40 us at the four corners, and the rows outage_prompt_* print the
  100 ns case at tt and ss_cold. The circuit and the logic are unchanged: a
  longer T_SETTLE would lengthen the documented start-up (done about 7.4 us
  after reset) for every start, and a restorer acting on both sides of the
  tap was not tried. At the crossing ss, -20 C, 1.89 V, low-ohmic
  (`signoff sim signoff/scan/crossed16.toml outage --corner x_ss_cold_rl`),
  5 us off with 100 ns gave err and code 63, and 5 and 50 us off with
  40 us gave code 39, no err, one hit.
