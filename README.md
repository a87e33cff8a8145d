# figtoa

figtoa is a timing front-end channel IP on SKY130 (1.8 V devices) for the
time-of-flight layer of thin low-gain avalanche sensors (UFSD). A sensor
charge goes in; a digital `hit` comes out whose rising edge is the time of
arrival (ToA) and whose width is the time over threshold (ToT). Its
threshold is static and trimmed by a 6-bit current DAC that a binary search
in SystemVerilog sets at start-up, so the signal path carries no offset
compensation. Main figure: ToA jitter <= 40 ps for 8 fC into 3.4 pF.

```
 sensor (bench)        figtoa (cells/figtoa.spice)                          hit -> TDC, logic
 I(t) || Cdet --in--> TIA --out--> [3 pF] gain --out--> disc preamp -> comparator --> hit
                      (Rf 10.7k)   saturating gate ref ---> (inn)       (hysteresis)
                                   bias, tracking  ^
                                   replica --------+ code*Ilsb - 24*Ilsb
      bias ---vbn,vbp,vcn (constant gm), vbr (VDD/5 over Rx)---> DAC <--d[5:0]-- figtoa_cal (rtl/)
```

| block | file | what it is |
|---|---|---|
| bias | cells/bias.spice `figtoa_bias` | beta multiplier (K = 4, res_high_po, 8/2 and 32/4 core) with its own vbn output diode and a start-up that acts only while the loop is off: Iref = 18.5 uA at tt; and vbr, a current VDD/5 over Rx (res_high_po, as R_D) for the DAC, so that the threshold's step follows neither the resistor corner nor the temperature |
| TIA | cells/tia.spice `figtoa_tia` | shunt-feedback TIA (Rf 10.7 kOhm): 400/0.15 low-Vt input at 1.5 mA, NMOS cascode with split current from PMOS sources on a filtered rail (125 Ohm, 70 pF), R_L to a quiet node (29 pF), diode level shift, low-Vt follower |
| gain | cells/gain.spice `figtoa_gain` | AC-coupled (3 pF MIM) degenerated cascode common source, gain about 5.7; gate biased from an Iref-tracking node through a bootstrapped weak-inversion element whose current saturates (large charges), with a restorer for start-up; identical replica drives `ref` (1 pF to vdd) |
| DAC | cells/dac.spice `figtoa_dac` (written by cells/gen/dac.py) | 63 PMOS unit sources steered into `ref`, 24-unit NMOS pedestal, units on vbr; step about 5.7 mV at the discriminator input (0.16 fC). Drawn (layout/figtoa_layout.py) |
| disc | cells/disc.spice `figtoa_disc` | resistively loaded low-Vt NMOS preamp (200/0.5 tail on its own diode), second stage, push-pull comparator with hysteresis of 0.3 to 0.5 of a step, inverters to `hit`. Drawn (layout/figtoa_layout.py) |
| channel, top | cells/channel.spice, cells/figtoa.spice | the blocks with estimated wire loads between them; bias + one channel |
| logic | rtl/figtoa_cal.sv | settle 128 clocks, MSB-first search (each trial from code 0, majority of 15 samples), confirmation at max(c0 - 3, 0) and c0 + 2, result c0 + N3 (N3 = 15), err, override |

## Results

Every row of the locked limits and the project's own rows, from one run of
`.ci/run` (which calls `make check`, whose last steps are `signoff run
signoff/figtoa.toml` and `signoff run signoff/figtoa_crossings.toml`) in a
fresh clone of commit 226736a, with an empty HOME, on 2026-12-21, on an
8-core machine (commits after it change documents and comments only): CI's wall time was
21 min 53 s (R11), 1132 s of it in the spec check of figtoa.toml and 148 s in
that of figtoa_crossings.toml.
Every figure comes from the schematic: every analog block as SKY130
transistors with kit resistors and capacitors, junction areas and estimated
wire loads, nothing drawn or extracted yet. The row `jitter` asks for the
extracted discriminator; its figure is the schematic's until the
discriminator is drawn (`layout_disc` in signoff/pending). The tables are laid
out by `python3 docs/results_table.py CONFIG` from that run's reports; the
figures and their words are signoff's.

### signoff/figtoa.toml: the specification's corners and 20 mismatch samples

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 hits (at least 1, at most 1) at tt | met |
| function | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| power | <= 8 mW | tt | 5.7652 mW (at most 8) at tt | met |
| jitter | <= 40 ps | tt, ss_hot, ss_cold, ff_cold | 24.8776 ps (at most 40) at ss_hot; 4 values from 16.712 to 24.878 | met |
| jitter_stretch | <= 25 ps | tt | 20.4129 ps (at most 25) at tt | stretch, met |
| toggle | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| threshold | >= 1.8 and <= 4.2 fC | tt, ss_hot, ss_cold, ff_cold | 3.35 fC (at least 1.8, at most 4.2) at ff_cold; 4 values from 2.7 to 3.35 | met |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 2.95 fC (at least 2.5, at most 3.5) at tt | met |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 mismatch samples | 3.3 fC (at least 2.5, at most 3.5) at tt sample 11; 20 values from 2.85 to 3.3 | met |
| threshold_sigma_untrimmed | <= 0.3 fC | tt, 20 mismatch samples | 0.1926956 fC (at most 0.3) at tt, sigma of 20 samples | stretch, met |
| fires | >= 4 and <= 4 hits | tt, ss_hot, ss_cold, ff_cold | 4 hits (at least 4, at most 4) at tt; 4 values from 4 to 4 | met |
| tot_monotonic | >= 0.01 ns | tt, ss_hot, ss_cold, ff_cold | 0.32326 ns (at least 0.01) at tt; 4 values from 0.32326 to 0.38011 | met |
| pair | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 5.40739 ps (at least -30, at most 30) at ss_hot; 4 values from -1.7672 to 5.4074 | met |
| phase_margin | >= 55 deg | tt, ss_hot, ss_cold, ff_cold | 75.9413 deg (at least 55) at ss_cold; 4 values from 75.941 to 78.263 | met |
| startup | >= 5 uA | tt, ss_hot, ss_cold, ff_cold | 12.9236 uA (at least 5) at ss_cold; 4 values from 12.924 to 20.67 | met |
| model_agreement | <= 40 ps | tt | there is no [[bench]] named model yet | pending: no figure: the real-number SystemVerilog model and its bench (model, command bench) are not built yet |
| logic_bench | <= 0 failures | tt | 1 of 1 runs gave no value: at tt, no line 'failures = number' was printed (only: search_noise_misses, rtl_failures, reset_unknown_outputs); see build/signoff/figtoa/spec/logic/tt/command.log | pending: no figure: the self-checking bench around the model is not built yet; the logic's own Icarus bench (make logic-bench, behavioural comparator) prints rtl_failures = 0, which the row does not read |
| logic_reset | <= 0 outputs | tt | 0 outputs (at most 0) at tt | met |
| flow_route | <= 0 violations | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow (flow/run.sh, stock ORFS on sky130hd) is not built yet |
| flow_antenna | <= 0 violations | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| setup_slow | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| hold_slow | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| setup_fast | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| hold_fast | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| search_noise | <= 10 searches | tt | 5 searches (at most 10) at tt | met |
| threshold_margin | >= 2.3 and <= 3.7 fC | tt, ss_hot, ss_cold, ff_cold | 3.35 fC (at least 2.3, at most 3.7) at ff_cold; 4 values from 2.7 to 3.35 | met |
| noise_double_fire | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_missed | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_baseline_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| large_charge | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 17.7 ps (at least -30, at most 30) at ff_cold; 4 values from 11.6 to 17.7 | met |
| supply_peak | <= 3 mV | tt, ss_hot, ss_cold, ff_cold | 2.14799 mV (at most 3) at ss_hot; 4 values from 1.616 to 2.148 | met |
| supply_toa | >= -10 and <= 10 ps | tt, ss_hot, ss_cold, ff_cold | -1.13 ps (at least -10, at most 10) at ss_hot; 4 values from -1.13 to -0.8 | met |
| supply_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |

Verdict of that run: OPEN.

### signoff/figtoa_crossings.toml: the worst crossed corner

The specification's ranges allow corners beyond the locked four; a scan of
every bench at 16 crossings (`signoff/scan/crossed16.toml`, run by hand, see
docs/review.md) found the worst of the rows that guard a fix at fs, 85 C,
1.71 V with low-ohmic resistors and capacitors (x_fs_hot_rl). This
configuration holds those rows there. Its PASS covers these seven rows on the
schematic only: the IP is signed off when every configuration passes.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| threshold_crossed | >= 2.3 and <= 3.7 fC | x_fs_hot_rl | 3.2 fC (at least 2.3, at most 3.7) at x_fs_hot_rl | met |
| toggle_crossed | >= -1 and <= 1 LSB | x_fs_hot_rl | 0 LSB (at least -1, at most 1) at x_fs_hot_rl | met |
| large_charge_crossed | >= -30 and <= 30 ps | x_fs_hot_rl | 29.4 ps (at least -30, at most 30) at x_fs_hot_rl | met |
| supply_peak_crossed | <= 3 mV | x_fs_hot_rl | 2.45767 mV (at most 3) at x_fs_hot_rl | met |
| supply_toa_crossed | >= -10 and <= 10 ps | x_fs_hot_rl | -3.89 ps (at least -10, at most 10) at x_fs_hot_rl | met |
| supply_hits_crossed | <= 0 hits | x_fs_hot_rl | 0 hits (at most 0) at x_fs_hot_rl | met |
| jitter_crossed | <= 40 ps | x_fs_hot_rl | 16.8457 ps (at most 40) at x_fs_hot_rl | met |

Verdict of that run: PASS.

Diagnostic figures of the same run (benches' own lines, schematic):

| corner | ToA / ToT at 8 fC (ns) | trim code | gain (mV/fC) | threshold (fC) | noise at disc input (mV rms) | jitter (ps) | 100 fC then 8 fC (ps) | pair undershoot (mV) | phase margin 6 / 3.4 pF (deg) | Iref (uA) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.502 / 2.087 | 39 | 35.1 | 2.95 | 5.50 | 20.4 | 16.3 | 1.05 | 77.2 / 70.4 | 18.5 | 5.77 |
| ss_hot | 1.694 / 2.496 | 39 | 36.8 | 2.70 | 6.26 | 24.9 | 15.8 | 1.00 | 76.7 / 69.5 | 17.5 | 5.04 |
| ss_cold | 1.861 / 2.250 | 39 | 32.2 | 3.05 | 4.57 | 21.1 | 11.6 | 0.74 | 75.9 / 68.3 | 12.9 | 3.80 |
| ff_cold | 1.328 / 1.701 | 39 | 31.8 | 3.35 | 4.66 | 16.7 | 17.7 | 1.14 | 78.3 / 72.3 | 20.7 | 6.92 |

ToA is counted from the start of the sensor pulse to hit's half-swing edge.
The search ended at 8.60 us after the supply ramp's start at every corner,
with err = 0 and toggle code 24 (toggle error 0); the trim code is c0 + 15.
The noise is the .noise of gout - ref at the toggle code (noise bench,
noise_circuit_mv); jitter is the .noise estimate of the jitter bench. The
untrimmed threshold's sigma (stretch row) comes from a staircase at the fixed
code 39, the code of the mismatch-free typical search. docs/review.md names
each finding of the design reviews with the run that shows it.

## Sign-off

The project's sign-off is `signoff`, a tool this project needs on the machine
(with ngspice 45 built with d_cosim and Icarus' ivlng, and Icarus Verilog).
`signoff run signoff/figtoa.toml` runs every bench at the corners of the
locked limits and holds each figure to the specification;
`signoff run signoff/figtoa_crossings.toml` holds the project's rows at the
worst crossed corner. The last line of each is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints. The cells and benches that
both configurations share are in signoff/blocks/figtoa_blocks.toml.

Two configurations of kind analog hold one drawn block each, alone with its
block deck, at tt, ss_hot and ff_cold: signoff/figtoa_disc.toml
(benches/disc_block.sp: hysteresis of the discriminator, row
disc_hysteresis, 1.9 to 2.8 mV, half a step at most; the deck also prints
the delay at 20 mV of overdrive) and signoff/figtoa_dac.toml
(benches/dac_block.sp: step, INL and DNL over the 64 codes, row dac_inl, at
most 0.5 LSB). signoff runs on each the kit's KLayout DRC deck and Magic's
full rules, LVS against the schematic, and extraction (capacitance only),
and the deck simulates the extraction. Each deck biases its block from kit
devices of its own, not from figtoa_bias.
`signoff sim signoff/figtoa_disc.toml disc_block --corner tt --out build/decks_disc`
runs one corner (about 25 to 40 s, either deck). signoff/figtoa_disc.toml
also holds the planted faults (docs/review.md F1, F2): a circuit fault
(tests/faults/disc_hysteresis_source.patch, XP11 four times too wide in the
schematic and the layout alike, caught by the hysteresis row) and a layout
fault (tests/faults/disc_quad_cross.patch, the input quad's cross-connection
broken in the layout script, caught by LVS).

signoff/figtoa.toml and figtoa_crossings.toml simulate the discriminator and
the DAC from Magic's extraction of the drawn cells, reduced (`make
extracted`: `signoff extract`, then layout/reduce_extracted.py, which drops
the dummy transistors, whose four terminals are one net, and folds
identical parallel fingers into one instance with m); the bias, TIA and
gain stage stay schematic. `make check` runs
figtoa.toml beside the other three configurations in turn.

## Set-up and use

Two set-up commands, from the project's root (Python with numpy and pytest
for the measurement code and its tests, klayout for the layout script):

    python3 -m venv build/venv && build/venv/bin/pip install numpy pytest klayout
    export PATH=$PWD/build/venv/bin:$PATH

Then:

    make sim      # the whole channel at typical: hits, ToA, ToT, trim code, power
    make check    # the README's test command: logic, tests, then signoff run on each configuration

`.ci/run` does the same from a fresh clone (it installs what it uses) and
prints its wall time.

## Layout of the project

cells/ (blocks), benches/ (ngspice decks; benches/lib holds the sensor model,
the logic's d_cosim wrapper and the shared rig), rtl/ (the logic and its
d_cosim wrapper), tb/ (the logic's Icarus bench), measure/ (jitter, threshold
and hit extraction, Python), tests/ (pytest; bad inputs in tests/cases/),
layout/ (the klayout.db script that draws the discriminator and the DAC, and
the extraction's dummy-dropping step), signoff/ (limits copied from the lock,
the configurations, the shared blocks file, the 16-crossing scan
configuration, pending list), tests/faults/ (the planted faults' patches),
docs/ (review table, design failures, the layouts' pictures, the scripts
that lay out the README's tables).
