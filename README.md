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
| TIA | cells/tia.spice `figtoa_tia` | shunt-feedback TIA (Rf 10.7 kOhm): 400/0.15 low-Vt input at 1.5 mA, NMOS cascode with split current from PMOS sources on a filtered rail (125 Ohm, 70 pF), R_L to a quiet node (29 pF), diode level shift, low-Vt follower; estimated junctions of its isolated p-wells (78 fF on out, 13 fF on o1) and the bottom plate of Cls (17 fF on o1) |
| gain | cells/gain.spice `figtoa_gain` | AC-coupled (3 pF MIM, its bottom plate on the TIA's output) degenerated cascode common source, gain about 5.7; gate biased from an Iref-tracking node (a 1/4 copy of the input device at 80 uA, from four copies of vbn) through a bootstrapped weak-inversion element whose current saturates (large charges), with a restorer for start-up; identical replica drives `ref` (1 pF to vdd); estimated p-well junctions (12 fF each on g, gr and the tap, their deep n-well on a filtered vdd) |
| DAC | cells/dac.spice `figtoa_dac` (written by cells/gen/dac.py) | 63 PMOS unit sources steered into `ref`, 24-unit NMOS pedestal, units on vbr; step about 5.7 mV at the discriminator input (0.16 fC). Drawn (layout/figtoa_layout.py) |
| disc | cells/disc.spice `figtoa_disc` | resistively loaded low-Vt NMOS preamp (200/0.5 tail on its own diode), second stage, push-pull comparator with hysteresis of 0.3 to 0.5 of a step, inverters to `hit`. Drawn (layout/figtoa_layout.py) |
| channel, top | cells/channel.spice, cells/figtoa.spice | the blocks with estimated wire loads between them; bias + one channel |
| logic | rtl/figtoa_cal.sv | settle 128 clocks, MSB-first search (each trial from code 0, majority of 15 samples), confirmation at max(c0 - 3, 0) and c0 + 2, result c0 + n3 (n3 an input, 15 at the IP's top; once done the code follows n3), err, override, start to search again. Through the stock OpenROAD flow by flow/run.sh |
| model | model/figtoa_model.sv | real-number SystemVerilog model of the channel (charge in, hit out), its parameters fitted to block simulations at each corner by model/bench.py |

The datasheet is docs/datasheet.md: pins, default conditions, every figure
with its corner, view and run, the main curves, the model, the logic, area and
power by block.

## Results

Every row of the locked limits and the project's own rows, from one run of
`taskset -c 0,1 bash .ci/run` (which calls `make check`: the venv, the
logic, the tests, the layouts and their extraction, then `signoff run` on
each configuration in signoff/, one after another) in a fresh clone of
commit 7f425ae, with an empty HOME, on 2026-12-21, on two cores of an 8-core
machine whose other cores were lightly used: exit 0, wall time 37 min 50 s.
Every configuration ends SIGNOFF PASS; nothing is pending, and the four
planted faults are caught (figtoa.toml 2 of 2, figtoa_disc.toml 2 of 2).
Its simulations took 4,171 single-thread seconds (.ci/sim_seconds.py, from
each run's files; the command benches by their wall time): figtoa.toml
3,754 (mismatch 1,329, model 452, logic 316; the faults' reruns of the model
and logic benches included), figtoa_crossings.toml 121, figtoa_dac.toml 66,
figtoa_disc.toml 231. figtoa.toml's spec check took 1,727 s of the wall
time, its faults 233 s. An earlier run of the same command on 26c12a8 (the
same but for the model's testbench, whose threshold bisection became one task
with the same output, and the datasheet's plot script) took 45 min 1 s and
5,028 s, with the same values.csv in every configuration to the last digit
(the same runs; their seconds differ with what else the machine ran, as the
runs were not pinned away from the two cores). The figures of the rows that the release
before had are those of its CI (1b1a2c6) to the last digit. Commits after
7f425ae change documents and one comment (model/bench.py) only.
The same command in a fresh clone of 1574bc0 (those commits), with an empty
HOME, on 2026-12-21: exit 0, wall time 37 min 2 s, 4,101 single-thread
seconds (figtoa.toml 3,714, figtoa_crossings.toml 121, figtoa_dac.toml 45,
figtoa_disc.toml 221), every configuration SIGNOFF PASS, faults 2 of 2 in
figtoa.toml and in figtoa_disc.toml, and every configuration's values.csv
the same as the run above's.

The discriminator and the DAC are simulated from Magic's extraction of
their drawn layouts (capacitance only; dummy transistors dropped and
identical parallel fingers folded, see Layout below) in every bench of
figtoa.toml and figtoa_crossings.toml: the row `jitter` reads the extracted
discriminator. The bias, the TIA and the gain stage are schematics: SKY130
transistors with kit resistors and capacitors, junction areas, estimated
wire loads, and estimated MIM bottom plates and isolated p-well junctions on
their signal nodes (design review E2); signoff's report notes them as
"simulated from the SPICE netlist, with no layout extracted", and its
values.csv marks the figures' netlist "schematic" for that reason. The rows
model_agreement and model_threshold are the real-number model's (its
parameters fitted to block simulations at tt in the same run); the logic
and flow rows are the RTL's in Icarus and the routed netlist's. The tables
are laid out by `python3 docs/results_table.py CONFIG` from that run's
reports; the figures and their words are signoff's. docs/datasheet.md
gives the same figures as a characterisation datasheet, with its curves.

### signoff/figtoa.toml: the specification's corners and 20 mismatch samples

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 hits (at least 1, at most 1) at tt | met |
| function | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| power | <= 8 mW | tt | 5.97653 mW (at most 8) at tt | met |
| jitter | <= 40 ps | tt, ss_hot, ss_cold, ff_cold | 25.4023 ps (at most 40) at ss_hot; 4 values from 16.349 to 25.402 | met |
| jitter_stretch | <= 25 ps | tt | 20.4574 ps (at most 25) at tt | stretch, met |
| toggle | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| threshold | >= 1.8 and <= 4.2 fC | tt, ss_hot, ss_cold, ff_cold | 3.3 fC (at least 1.8, at most 4.2) at ff_cold; 4 values from 2.75 to 3.3 | met |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 2.95 fC (at least 2.5, at most 3.5) at tt | met |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 mismatch samples | 3.25 fC (at least 2.5, at most 3.5) at tt sample 11; 20 values from 2.8 to 3.25 | met |
| threshold_sigma_untrimmed | <= 0.3 fC | tt, 20 mismatch samples | 0.2852054 fC (at most 0.3) at tt, sigma of 20 samples | stretch, met |
| fires | >= 4 and <= 4 hits | tt, ss_hot, ss_cold, ff_cold | 4 hits (at least 4, at most 4) at tt; 4 values from 4 to 4 | met |
| tot_monotonic | >= 0.01 ns | tt, ss_hot, ss_cold, ff_cold | 0.287438 ns (at least 0.01) at tt; 4 values from 0.28744 to 0.35818 | met |
| pair | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 4.6 ps (at least -30, at most 30) at ss_hot; 4 values from 3.5 to 4.6 | met |
| phase_margin | >= 55 deg | tt, ss_hot, ss_cold, ff_cold | 73.4661 deg (at least 55) at ss_cold; 4 values from 73.466 to 76.499 | met |
| startup | >= 5 uA | tt, ss_hot, ss_cold, ff_cold | 12.9235 uA (at least 5) at ss_cold; 4 values from 12.924 to 20.67 | met |
| model_agreement | <= 40 ps | tt | 20.35 ps (at most 40) at tt | met |
| logic_bench | <= 0 failures | tt | 0 failures (at most 0) at tt | met |
| logic_reset | <= 0 outputs | tt | 0 outputs (at most 0) at tt | met |
| flow_route | <= 0 violations | tt | 0 violations (at most 0) at tt | met |
| flow_antenna | <= 0 violations | tt | 0 violations (at most 0) at tt | met |
| setup_slow | >= 0 ns | tt | 1.8832 ns (at least 0) at tt | met |
| hold_slow | >= 0 ns | tt | 0.2301 ns (at least 0) at tt | met |
| setup_fast | >= 0 ns | tt | 2.3078 ns (at least 0) at tt | met |
| hold_fast | >= 0 ns | tt | 0.1417 ns (at least 0) at tt | met |
| search_noise | <= 10 searches | tt | 5 searches (at most 10) at tt | met |
| threshold_margin | >= 2.3 and <= 3.7 fC | tt, ss_hot, ss_cold, ff_cold | 3.3 fC (at least 2.3, at most 3.7) at ff_cold; 4 values from 2.75 to 3.3 | met |
| noise_double_fire | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_missed | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_baseline_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| large_charge | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 17.6 ps (at least -30, at most 30) at ff_cold; 4 values from 11 to 17.6 | met |
| supply_peak | <= 3 mV | tt, ss_hot, ss_cold, ff_cold | 2.15226 mV (at most 3) at ss_hot; 4 values from 1.5826 to 2.1523 | met |
| supply_toa | >= -10 and <= 10 ps | tt, ss_hot, ss_cold, ff_cold | 3.15 ps (at least -10, at most 10) at ss_cold; 4 values from -0.27 to 3.15 | met |
| supply_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| toggle_mismatch | >= -1 and <= 1 LSB | tt, 20 mismatch samples | 0 LSB (at least -1, at most 1) at tt sample 1; 20 values from 0 to 0 | met |
| threshold_mismatch_margin | >= 2.7 and <= 3.3 fC | tt, 20 mismatch samples | 3.25 fC (at least 2.7, at most 3.3) at tt sample 11; 20 values from 2.8 to 3.25 | met |
| model_threshold | >= 2.5 and <= 3.5 fC | tt | 2.8185 fC (at least 2.5, at most 3.5) at tt | met |
| model_params_current | <= 1 % | tt | 0.000282778 % (at most 1) at tt | met |

Verdict of that run: PASS.

In the same run, the model bench at tt: the model's ToA against the
transistors' at 6, 8, 10, 12, 15 and 20 fC, 2.020 / 2.000, 1.900 / 1.885,
1.824 / 1.809, 1.768 / 1.755, 1.708 / 1.695 and 1.640 / 1.627 ns (the model
13 to 20 ps late); its parameters and their figures at the four corners are
in the datasheet (the model, `make model-params`). The planted faults:
gain_coupling_cap moved model_threshold to 4.78 fC (row failed, caught),
logic_c0_register gave logic_bench 19 failures (caught).

### signoff/figtoa_crossings.toml: the worst crossed corner

The specification's ranges allow corners beyond the locked four; a scan of
every bench at 16 crossings (`signoff/scan/crossed16.toml`, run by hand on
the schematic, see docs/review.md) found the worst of the rows that guard a
fix at fs, 85 C, 1.71 V with low-ohmic resistors and capacitors
(x_fs_hot_rl). This configuration holds those rows there, on the drawn
discriminator and DAC.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| threshold_crossed | >= 2.3 and <= 3.7 fC | x_fs_hot_rl | 3.05 fC (at least 2.3, at most 3.7) at x_fs_hot_rl | met |
| toggle_crossed | >= -1 and <= 1 LSB | x_fs_hot_rl | 0 LSB (at least -1, at most 1) at x_fs_hot_rl | met |
| large_charge_crossed | >= -30 and <= 30 ps | x_fs_hot_rl | 29.5 ps (at least -30, at most 30) at x_fs_hot_rl | met |
| supply_peak_crossed | <= 3 mV | x_fs_hot_rl | 2.47561 mV (at most 3) at x_fs_hot_rl | met |
| supply_toa_crossed | >= -10 and <= 10 ps | x_fs_hot_rl | -3.5 ps (at least -10, at most 10) at x_fs_hot_rl | met |
| supply_hits_crossed | <= 0 hits | x_fs_hot_rl | 0 hits (at most 0) at x_fs_hot_rl | met |
| jitter_crossed | <= 40 ps | x_fs_hot_rl | 16.767 ps (at most 40) at x_fs_hot_rl | met |

Verdict of that run: PASS.

### signoff/figtoa_disc.toml and signoff/figtoa_dac.toml: the drawn blocks alone

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass
on both; each block deck simulates the extraction at tt, ss_hot and ff_cold.
Areas (signoff's figure CELL.area_um2): figtoa_disc 2700 um2,
figtoa_dac 12585 um2. The planted faults of figtoa_disc.toml
(review table F1, F2) are both caught (faults 2 of 2).

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| disc_hysteresis | >= 1.9 and <= 2.8 mV | tt, ss_hot, ff_cold | 2.59416 mV (at least 1.9, at most 2.8) at ss_hot; 3 values from 2.2799 to 2.5942 | met |

Verdict of that run: PASS.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| dac_inl | <= 0.5 LSB | tt, ss_hot, ff_cold | 0.178283 LSB (at most 0.5) at ss_hot; 3 values from 0.13809 to 0.17828 | met |

Verdict of that run: PASS.

### Diagnostic figures of the same run

The benches' own lines, laid out by `python3 docs/diagnostics_table.py` from
the run's folders (drawn discriminator and DAC):

| corner | ToA / ToT at 8 fC (ns) | trim code | gain (mV/fC) | threshold (fC) | noise at disc input (mV rms) | jitter (ps) | 100 fC then 8 fC (ps) | pair undershoot (mV) | phase margin 6 / 3.4 pF (deg) | Iref (uA) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.896 / 2.447 | 39 | 34.5 | 2.95 | 5.08 | 20.5 | 16.0 | 1.08 | 75.1 / 67.2 | 17.9 | 5.98 |
| ss_hot | 2.169 / 2.913 | 39 | 35.8 | 2.75 | 5.75 | 25.4 | 15.9 | 1.02 | 74.3 / 65.8 | 14.6 | 5.22 |
| ss_cold | 2.376 / 2.680 | 39 | 31.6 | 3.05 | 4.33 | 21.3 | 11.0 | 0.74 | 73.5 / 64.5 | 12.9 | 3.96 |
| ff_cold | 1.634 / 2.015 | 39 | 31.4 | 3.30 | 4.33 | 16.3 | 17.6 | 1.17 | 76.5 / 69.6 | 20.7 | 7.18 |

ToA is counted from the start of the sensor pulse to hit's half-swing edge
(channel bench, from the supply ramp through the search). The search ended
at 8.60 us after the supply ramp's start at every corner, with err = 0 and
toggle code 24 (toggle error 0); the trim code is c0 + 15. The noise is the
.noise of gout - ref at the toggle code (noise bench, noise_circuit_mv);
jitter is the .noise estimate of the jitter bench. The untrimmed
threshold's sigma (stretch row) comes from a staircase at the fixed code 39,
the code of the mismatch-free typical search. docs/review.md names each
finding of the design reviews with the run that shows it.

### The trimmed threshold's spread (design review E1)

The mismatch bench's own lines for each of the 20 samples of the same run,
and the spread's terms, laid out by `python3 docs/trim_spread.py` (its
docstring gives the arithmetic; D is what a pulse needs beyond the DC gap
from the toggle point to the trim code: the hysteresis and the comparator's
dynamic term, with half a code of quantization on average):

| sample | trim code | target | toggle error | step (mV) | gain (mV/fC) | TIA (mV/fC) | gain stage (x) | D (mV) | threshold (fC) | untrimmed (fC) | largest term (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 40 | 25 | +0 | 5.677 | 33.39 | 6.450 | 5.177 | 16.4 | 3.15 | 3.00 | gain +0.080 |
| 2 | 38 | 23 | +0 | 5.615 | 33.16 | 6.374 | 5.203 | 16.6 | 3.15 | 3.40 | gain +0.101 |
| 3 | 40 | 25 | +0 | 5.700 | 34.72 | 6.546 | 5.305 | 16.7 | 3.05 | 2.90 | gain -0.040 |
| 4 | 39 | 24 | +0 | 5.586 | 34.46 | 6.515 | 5.288 | 14.2 | 2.95 | 3.00 | D (with quantization) -0.063 |
| 5 | 37 | 22 | +0 | 5.664 | 34.24 | 6.464 | 5.297 | 19.2 | 3.15 | 3.50 | D (with quantization) +0.083 |
| 6 | 40 | 25 | +0 | 5.492 | 33.78 | 6.475 | 5.217 | 13.7 | 2.95 | 2.80 | D (with quantization) -0.080 |
| 7 | 40 | 25 | +0 | 5.662 | 33.57 | 6.398 | 5.247 | 17.1 | 3.15 | 3.00 | gain +0.063 |
| 8 | 38 | 23 | +0 | 5.715 | 33.66 | 6.456 | 5.213 | 18.3 | 3.20 | 3.40 | D (with quantization) +0.056 |
| 9 | 41 | 26 | +0 | 5.646 | 34.29 | 6.477 | 5.295 | 17.9 | 3.10 | 2.80 | D (with quantization) +0.046 |
| 10 | 40 | 25 | +0 | 5.586 | 34.00 | 6.532 | 5.206 | 12.9 | 2.95 | 2.80 | D (with quantization) -0.103 |
| 11 | 41 | 26 | +0 | 5.726 | 33.20 | 6.364 | 5.217 | 18.3 | 3.25 | 2.90 | gain +0.098 |
| 12 | 41 | 26 | +0 | 5.545 | 34.71 | 6.558 | 5.293 | 13.8 | 2.90 | 2.60 | D (with quantization) -0.073 |
| 13 | 41 | 26 | +0 | 5.588 | 35.08 | 6.595 | 5.319 | 16.0 | 2.95 | 2.60 | gain -0.070 |
| 14 | 39 | 24 | +0 | 5.733 | 34.57 | 6.496 | 5.322 | 17.4 | 3.10 | 3.10 | step +0.042 |
| 15 | 39 | 24 | +0 | 5.464 | 35.72 | 6.629 | 5.387 | 14.4 | 2.80 | 2.80 | gain -0.123 |
| 16 | 38 | 23 | +0 | 5.779 | 32.78 | 6.396 | 5.125 | 14.5 | 3.20 | 3.40 | gain +0.138 |
| 17 | 38 | 23 | +0 | 5.680 | 34.25 | 6.533 | 5.243 | 19.0 | 3.15 | 3.40 | D (with quantization) +0.077 |
| 18 | 40 | 25 | +0 | 5.590 | 34.99 | 6.580 | 5.318 | 17.5 | 3.00 | 2.90 | gain -0.063 |
| 19 | 37 | 22 | +0 | 5.683 | 35.13 | 6.531 | 5.380 | 14.7 | 2.95 | 3.40 | gain -0.074 |
| 20 | 39 | 24 | +0 | 5.632 | 35.69 | 6.633 | 5.381 | 18.9 | 3.00 | 3.00 | gain -0.121 |

```
20 samples: threshold 2.80 to 3.25 fC, mean 3.055, sigma 0.121 fC; untrimmed sigma 0.285 fC
means: step 5.638 mV, gain 34.27 mV/fC, D 16.4 mV (0.478 fC), toggle error +0.00
sigmas: step 1.43 %, gain 2.42 % (TIA 1.23 %, gain stage 1.36 %), D 1.99 mV
terms of the spread (sigma over the samples, fC):
  toggle error: 0.000
  step: 0.037
  D (with quantization): 0.058
  gain: 0.073
    of which quantization (uniform over one step): 0.047; D less quantization: 0.033
  staircase rounding: 0.014 (uniform over 0.05 fC)
  root sum of squares 0.102 against the samples' 0.121 (the terms are taken as independent, which they need not be)
```

Before this round's change to the gain stage (the same 20 seeds on the
cells of 265446f, `signoff sim signoff/figtoa.toml mismatch --corner tt
--samples 20`): 2.80 to 3.40 fC, sigma 0.139 fC, with the gain's term 0.092
fC (3.05 % of gain: gain stage 2.30 %, TIA 1.23 %), quantization 0.047, D
0.042, toggle error 0.038 (one sample one code low), step 0.035. The gain
stage's gain follows its input device's current, which a chain of small
devices set (4.9 % sigma); that chain now has four times their area and
current (docs/failures.md). A second set of seeds (`--seed 2`, same
command) gave 2.85 to 3.20 fC, sigma 0.092 fC, toggle error 0 in every
sample. Row threshold_mismatch_margin holds every sample in 2.7 to 3.3 fC.

### Benches before and after their sizing for two cores (design review E3, the release before)

Each bench at tt on the same cells (those of 265446f), with the benches of
265446f and with this release's (`signoff sim signoff/figtoa.toml BENCH
--corner tt`, on an 8-core machine with other runs beside them, so the
seconds are indicative):

| bench | what changed | figure before | figure after | s before | s after |
|---|---|---|---|---|---|
| channel | steps of at most 5 ns | hits 1, ToA 1.84383 ns, ToT 2.3515 ns, 5.75083 mW, code 39 | the same | 74 | 58 |
| threshold | steps of at most 5 ns; sweep around the search's own code | 2.95 fC, toggle error 0, gain 34.5814 mV/fC | 2.95 fC, 0, 34.5811 | 126 | 55 |
| burst | settled at the trim code, one 660 ns record at reltol 1e-4 | fires 4, tot_step_min 0.351 ns | 4, 0.319 ns | 78 | 14 |
| pair | settled, two 38 ns records in 10 ps steps | toa_shift 6.43 ps, undershoot 1.044 mV | 4.5 ps, 1.1 mV | 73 | 31 |
| jitter | DC search in settled.inc, 5 ns record | 20.5905 ps | 20.5905 ps | 105 | 26 |
| large | DC search in settled.inc | 16.6 ps (100 fC), 10 ps (40 fC) | the same | 53 | 58 |
| supply | DC search in settled.inc | 1.80932 mV, -0.23 ps, 0 hits | the same | 51 | 34 |
| noise | source held 400 ps, steps of 200 ps | 0 twice, 0 missed, 0 outside; 5.73 mV in the transient against 5.38 mV of .noise | 0, 0, 0; 5.32 against 5.38 mV | 174 | 93 |
| mismatch | steps of at most 5 ns; code sweep, step and gain | 2.80 to 3.40 fC, untrimmed sigma 0.2455 fC | the same | 2201 (20) | 1798 (20) |

Two figures moved by more than the 0.05 fC staircase or the last digit:
burst's least ToT step and pair's shift. Both were the ramp benches' 1 ns
steps: the same burst in steps of at most 50 ps gives 0.345 ns (its 20 fC
ToT 3.047 ns; 3.087 ns before, 3.051 after), and the pair's lone pulse came
at 1.8438 ns in the ramp bench against 1.8333 ns in 10 ps steps (the large
bench's lone pulse, the same figure). The start-up and loop benches lost
only the kit's path (startup) or nothing (loop). The after-figures are those
of the benches of 93ef7f2 (burst, pair, jitter, large, supply, noise,
mismatch) and of copies of the channel and threshold decks with only the
step limit changed; the threshold and mismatch decks then took the 13-code
sweep around the search's own code (18 to 30 at tt, the codes swept before)
and were not rerun on the old cells.

### What the release before's circuit changes moved

From the CI run of c64f67d (README of 265446f) to the release before's CI
(1b1a2c6), whose figures the run above repeats: power
5.75 -> 5.98 mW at tt (the gain stage's tracking chain, ~0.2 mW);
phase margin >= 75.9 -> >= 73.5 deg (ss_cold), and at 3.4 pF 68.3 -> 64.5
deg, from the p-well junctions on the TIA's out and o1 and Cls's bottom plate
(E2); jitter 16.6 to 25.4 -> 16.3 to 25.4 ps; ToA at 8 fC at tt 1.844 ->
1.896 ns; large_charge 11.8 to 18.4 -> 11.0 to 17.6 ps and
large_charge_crossed 30.7 -> 29.5 ps (E4); supply_peak at most 2.153 ->
2.152 mV (2.386 -> 2.476 mV at x_fs_hot_rl); threshold 2.70 to 3.30 ->
2.75 to 3.30 fC over the corners; threshold_mismatch 2.80 to 3.40 -> 2.80 to
3.25 fC; the untrimmed sigma 0.246 -> 0.285 fC (stretch). With the same seeds, the
samples' toggle codes and DAC steps came out otherwise once the gain stage's
netlist changed, while their gains stayed within 0.2 % (runs before and
after the change to R_X), so the samples are partly new draws.

## Layout: the discriminator and the DAC

layout/figtoa_layout.py draws both cells with klayout.db as plain shapes
(`make layout` writes build/layout/figtoa_disc.gds and figtoa_dac.gds;
`make layout-png` writes the pictures below). The sizes and the reasons for
them stay in the schematics; the script's comments give the floorplans.

- **figtoa_disc** (2700 um2): the input pair as a
  cross-coupled quad of two-finger low-Vt quadrants with a dummy at each end
  of both rows; its loads and stage 2's loads as two series halves each,
  interleaved A B B A between dummy resistors; stage 2's pair as single
  fingers A B B A between dummies; one NMOS row and one mirrored PMOS row
  on either side of a routing channel whose sensitive tracks have bias or
  supply tracks between them (pa_p and pa_n, s2_p and s2_n, cb and hit);
  the tail's 0.5 pF MIM over the tail; p-tap and n-tap rails.
- **figtoa_dac** (12585 um2): the 71 PMOS units (63 switched
  and the 8 of the reference diode) in one 24 x 3 point-symmetric
  common-centroid array, every bit's units spread about the centre, in a
  ring of dummies, with n-tap rows; the 32 NMOS units (8 reference, 24
  pedestal) in their own 8 x 4 common-centroid array in a ring of dummies;
  each unit's drain on its own track to its switch pair in a strip above
  the array; the drivers above the strip; the pedestal's cascode and its
  MIM beside the NMOS array.

![figtoa_disc](docs/figtoa_disc.png)

![figtoa_dac](docs/figtoa_dac.png)

The channel's benches simulate Magic's extraction of these cells (through
`signoff extract`), reduced by layout/reduce_extracted.py (`make
extracted`): the dummy transistors, whose drain, gate, source and body are
one net, are dropped (such a device carries no current and moves no
charge), and identical parallel fingers (the same width, length and nets)
become one instance with m = N and the kit's mult = N, so the binned model
still sees the drawn finger and the mismatch term the fingers' summed area.
Every wiring capacitor is Magic's. On one threshold and one jitter run at
tt, side by side on an idle machine, the reduced extraction took 174 and
145 s against 165 and 122 s on the schematic. The schematics lost their estimated wire loads inside these two cells
when they were drawn.

### Drawn against schematic

Every row of signoff/figtoa.toml at each of its corners: the drawn figure is
CI's (above); the schematic's comes from `signoff sim signoff/figtoa.toml
channel jitter threshold burst pair large supply noise startup loop --corner
tt,ss_hot,ss_cold,ff_cold --schematic -j 8` and `signoff sim
signoff/figtoa.toml mismatch --corner tt --samples 20 --schematic -j 8` on
the cells and benches of 8d17a2a, on an 8-core machine, laid out
by `python3 docs/drawn_vs_schematic.py` (the two runs' values.csv joined).
The mismatch samples are different draws in the two views (the drawn cells
have more, smaller devices), so those rows give each view's range. The rows
judge the drawn view; the schematic's figures only show what the drawing
moves (its threshold sits 0.3 fC low, so the schematic's samples, 2.55 to
3.05 fC, would miss the project's 2.7 to 3.3 fC row).

| row | limit | where | drawn (extracted) | schematic | drawn - schematic | drawn's margin |
|---|---|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | ff_cold | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | ss_cold | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | ss_hot | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | tt | 1 | 1 | +0 | 0 |
| power | <= 8 mW | tt | 5.97653 | 5.9628 | +0.01373 | 2.023 |
| jitter | <= 40 ps | ff_cold | 16.3485 | 16.7372 | -0.3887 | 23.65 |
| jitter | <= 40 ps | ss_cold | 21.2607 | 21.4613 | -0.2006 | 18.74 |
| jitter | <= 40 ps | ss_hot | 25.4023 | 25.7367 | -0.3344 | 14.6 |
| jitter | <= 40 ps | tt | 20.4574 | 20.8477 | -0.3903 | 19.54 |
| jitter_stretch | <= 25 ps | tt | 20.4574 | 20.8477 | -0.3903 | 4.543 |
| toggle | >= -1 and <= 1 LSB | ff_cold | 0 | 0 | +0 | 1 |
| toggle | >= -1 and <= 1 LSB | ss_cold | 0 | 0 | +0 | 1 |
| toggle | >= -1 and <= 1 LSB | ss_hot | 0 | 0 | +0 | 1 |
| toggle | >= -1 and <= 1 LSB | tt | 0 | 0 | +0 | 1 |
| threshold | >= 1.8 and <= 4.2 fC | ff_cold | 3.3 | 3 | +0.3 | 0.9 |
| threshold | >= 1.8 and <= 4.2 fC | ss_cold | 3.05 | 2.7 | +0.35 | 1.15 |
| threshold | >= 1.8 and <= 4.2 fC | ss_hot | 2.75 | 2.45 | +0.3 | 0.95 |
| threshold | >= 1.8 and <= 4.2 fC | tt | 2.95 | 2.65 | +0.3 | 1.15 |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 2.95 | 2.65 | +0.3 | 0.45 |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 samples | 2.8 to 3.25 | 2.55 to 3.05 | | 0.25 |
| threshold_sigma_untrimmed | <= 0.3 fC | sigma over samples | not in values.csv: see the results tables | | | |
| fires | >= 4 and <= 4 hits | ff_cold | 4 | 4 | +0 | 0 |
| fires | >= 4 and <= 4 hits | ss_cold | 4 | 4 | +0 | 0 |
| fires | >= 4 and <= 4 hits | ss_hot | 4 | 4 | +0 | 0 |
| fires | >= 4 and <= 4 hits | tt | 4 | 4 | +0 | 0 |
| tot_monotonic | >= 0.01 ns | ff_cold | 0.308588 | 0.298339 | +0.01025 | 0.2986 |
| tot_monotonic | >= 0.01 ns | ss_cold | 0.313868 | 0.334774 | -0.02091 | 0.3039 |
| tot_monotonic | >= 0.01 ns | ss_hot | 0.358179 | 0.338355 | +0.01982 | 0.3482 |
| tot_monotonic | >= 0.01 ns | tt | 0.287438 | 0.309391 | -0.02195 | 0.2774 |
| pair | >= -30 and <= 30 ps | ff_cold | 4.5 | 4.4 | +0.1 | 25.5 |
| pair | >= -30 and <= 30 ps | ss_cold | 3.5 | 3.5 | +0 | 26.5 |
| pair | >= -30 and <= 30 ps | ss_hot | 4.6 | 4.5 | +0.1 | 25.4 |
| pair | >= -30 and <= 30 ps | tt | 4.5 | 4.3 | +0.2 | 25.5 |
| phase_margin | >= 55 deg | ff_cold | 76.4991 | 76.4991 | +0 | 21.5 |
| phase_margin | >= 55 deg | ss_cold | 73.4661 | 73.4661 | +0 | 18.47 |
| phase_margin | >= 55 deg | ss_hot | 74.2968 | 74.2968 | +0 | 19.3 |
| phase_margin | >= 55 deg | tt | 75.0744 | 75.0744 | +0 | 20.07 |
| startup | >= 5 uA | ff_cold | 20.6696 | 20.6697 | -0.0001 | 15.67 |
| startup | >= 5 uA | ss_cold | 12.9235 | 12.9235 | +0 | 7.924 |
| startup | >= 5 uA | ss_hot | 14.6254 | 14.6254 | +0 | 9.625 |
| startup | >= 5 uA | tt | 17.8953 | 17.8954 | -0.0001 | 12.9 |
| model_agreement | <= 40 ps | - | no figure in either run | | | |
| logic_bench | <= 0 failures | - | no figure in either run | | | |
| logic_reset | <= 0 outputs | tt | 0 | none |  | 0 |
| flow_route | <= 0 violations | - | no figure in either run | | | |
| flow_antenna | <= 0 violations | - | no figure in either run | | | |
| setup_slow | >= 0 ns | - | no figure in either run | | | |
| hold_slow | >= 0 ns | - | no figure in either run | | | |
| setup_fast | >= 0 ns | - | no figure in either run | | | |
| hold_fast | >= 0 ns | - | no figure in either run | | | |
| search_noise | <= 10 searches | tt | 5 | none |  | 5 |
| threshold_margin | >= 2.3 and <= 3.7 fC | ff_cold | 3.3 | 3 | +0.3 | 0.4 |
| threshold_margin | >= 2.3 and <= 3.7 fC | ss_cold | 3.05 | 2.7 | +0.35 | 0.65 |
| threshold_margin | >= 2.3 and <= 3.7 fC | ss_hot | 2.75 | 2.45 | +0.3 | 0.45 |
| threshold_margin | >= 2.3 and <= 3.7 fC | tt | 2.95 | 2.65 | +0.3 | 0.65 |
| noise_double_fire | <= 0 pulses | ff_cold | 0 | 0 | +0 | 0 |
| noise_double_fire | <= 0 pulses | ss_cold | 0 | 0 | +0 | 0 |
| noise_double_fire | <= 0 pulses | ss_hot | 0 | 0 | +0 | 0 |
| noise_double_fire | <= 0 pulses | tt | 0 | 0 | +0 | 0 |
| noise_missed | <= 0 pulses | ff_cold | 0 | 0 | +0 | 0 |
| noise_missed | <= 0 pulses | ss_cold | 0 | 0 | +0 | 0 |
| noise_missed | <= 0 pulses | ss_hot | 0 | 0 | +0 | 0 |
| noise_missed | <= 0 pulses | tt | 0 | 0 | +0 | 0 |
| noise_baseline_hits | <= 0 hits | ff_cold | 0 | 0 | +0 | 0 |
| noise_baseline_hits | <= 0 hits | ss_cold | 0 | 0 | +0 | 0 |
| noise_baseline_hits | <= 0 hits | ss_hot | 0 | 0 | +0 | 0 |
| noise_baseline_hits | <= 0 hits | tt | 0 | 0 | +0 | 0 |
| large_charge | >= -30 and <= 30 ps | ff_cold | 17.6 | 17.2 | +0.4 | 12.4 |
| large_charge | >= -30 and <= 30 ps | ss_cold | 11 | 11 | +0 | 19 |
| large_charge | >= -30 and <= 30 ps | ss_hot | 15.9 | 15.6 | +0.3 | 14.1 |
| large_charge | >= -30 and <= 30 ps | tt | 16 | 15.9 | +0.1 | 14 |
| supply_peak | <= 3 mV | ff_cold | 1.58264 | 1.65816 | -0.07552 | 1.417 |
| supply_peak | <= 3 mV | ss_cold | 1.80848 | 1.84832 | -0.03984 | 1.192 |
| supply_peak | <= 3 mV | ss_hot | 2.15226 | 2.14676 | +0.0055 | 0.8477 |
| supply_peak | <= 3 mV | tt | 1.83662 | 1.87242 | -0.0358 | 1.163 |
| supply_toa | >= -10 and <= 10 ps | ff_cold | -0.27 | -1.22 | +0.95 | 9.73 |
| supply_toa | >= -10 and <= 10 ps | ss_cold | 3.15 | -0.47 | +3.62 | 6.85 |
| supply_toa | >= -10 and <= 10 ps | ss_hot | -0.02 | -1.44 | +1.42 | 9.98 |
| supply_toa | >= -10 and <= 10 ps | tt | -0.17 | -1.11 | +0.94 | 9.83 |
| supply_hits | <= 0 hits | ff_cold | 0 | 0 | +0 | 0 |
| supply_hits | <= 0 hits | ss_cold | 0 | 0 | +0 | 0 |
| supply_hits | <= 0 hits | ss_hot | 0 | 0 | +0 | 0 |
| supply_hits | <= 0 hits | tt | 0 | 0 | +0 | 0 |
| toggle_mismatch | >= -1 and <= 1 LSB | tt, 20 samples | 0 to 0 | 0 to 0 | | 1 |
| threshold_mismatch_margin | >= 2.7 and <= 3.3 fC | tt, 20 samples | 2.8 to 3.25 | 2.55 to 3.05 | | 0.05 |

Where a row moved by more than its margin allowed, and why:
- **threshold** (and threshold_typical, threshold_margin, threshold_mismatch,
  threshold_mismatch_margin):
  0.3 to 0.35 fC higher drawn, at every corner. The drawn comparator
  decides later: its block deck's delay at 20 mV of overdrive is 911 ps at
  tt in this CI run against 475 ps on the schematic, the wiring's
  capacitance (467 ps with Magic's wiring capacitors removed from the first
  drawing), and a short pulse needs more overdrive. The layout was redrawn
  compact (review table L1), which took the delay from 983 ps to about
  920 ps, and the step was re-centred for the drawn cell by Rx in the bias
  (61.8 um, the plan's recipe R7): the schematic now sits 0.3 fC low, the
  drawn view at 2.95 fC at tt; threshold_mismatch keeps 0.25 fC of margin
  and threshold_mismatch_margin 0.05 fC.
- **ToA**: the channel bench's 8 fC pulse fires at 1.896 ns drawn against
  1.459 ns on the schematic at tt, the same comparator's wiring.
- **large_charge_crossed** (figtoa_crossings.toml): 30.7 ps drawn against
  29.3 ps before E4's change, the preamp outputs' wiring (review table L2);
  29.5 ps drawn now.
- jitter is 0.2 to 0.4 ps lower drawn at every corner; the jitter bench's
  sigma_v and slope both fall on the drawn cell, which was not analysed
  further.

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
gain stage stay schematic. `make check` runs the four configurations one
after another, each with all the cores (`signoff run CONFIG -j $(nproc)`),
so that none waits for CPU behind another; `.ci/run` then prints the
single-thread seconds of every simulation by configuration
(.ci/sim_seconds.py, from each run's deck and log).

### The model, the logic and the flow

Three command benches of signoff/figtoa.toml (signoff/blocks/figtoa_blocks.toml):

- `model` (python3 model/bench.py, at tt in CI): block simulations through
  signoff's header and netlist (benches/model/chain.sp, disc.sp), the model's
  parameters fitted to them, the model in Icarus, and its ToA over 6 to 20 fC
  against the transistors' own run (benches/model/toa.sp). Rows
  model_agreement (locked, at most 40 ps), model_threshold (the model's
  effective threshold, 2.5 to 3.5 fC) and model_params_current (the committed
  sets in model/params/ no more than 1 % off a fresh one). About 3.5 minutes.
- `logic` (make -s logic-bench, no corner): tb/figtoa_cal_tb.sv (behavioural
  comparator: the reset test and 1000 noisy searches, rows logic_reset and
  search_noise) and tb/figtoa_logic_tb.sv (the logic on the model's channel,
  with the parameter set of the corner with the most noise: toggle codes
  across the range and out of range, recalibration, n3 once done, the
  override, the trimmed channel's threshold, 50 noisy searches; row
  logic_bench, `failures = N`). About 2 minutes.
- `flow` (bash flow/run.sh, no corner): the logic through ORFS on sky130hd at
  40 MHz with CORNERS slow and fast, then OpenROAD on the final database at
  each corner with a 5 % derate and openRCX parasitics; the six flow rows.
  About 3.5 minutes on two cores.

Planted faults, each a patch in tests/faults/ whose first lines say it is a
deliberate test bug: in signoff/figtoa_disc.toml, a circuit fault
(disc_hysteresis_source, caught by the hysteresis row) and a layout fault
(disc_quad_cross, caught by LVS); in signoff/figtoa.toml, a circuit fault
that moves a figure of the model (gain_coupling_cap: the gain stage's
coupling capacitor drawn 15 x 15 um, caught by model_threshold through the
model bench) and a logic fault (logic_c0_register: the DAC gets the search
register plus n3 instead of c0 + n3, caught by logic_bench).

### What the benches simulate

The benches whose rows are about start-up, the search or the trim (channel:
function and power; threshold: threshold and toggle; mismatch; startup)
start from the rig's supply ramp (benches/lib/rig.inc) with the logic
acting through d_cosim, and run the real 8.6 us search. The others (burst,
pair, jitter, large, noise, supply) start settled at the trim code: the DC
search of benches/lib/settled.inc finds the toggle code c0 from operating
points, as the logic does (toggle error 0 at every corner), and c0 + 15 goes
on the DAC from logic-level sources through 1 kOhm. Records are as long as
their rows need: the pair and large benches take 38 ns records in 10 ps
steps from that operating point, jitter a 5 ns record in 2 ps steps, the
ramp benches steps of at most 5 ns. The mismatch bench (20 samples) sweeps
13 codes around each sample's own toggle code after the search (row
toggle_mismatch) and prints the DAC's step, the chain's gain and the TIA's
part of it, which docs/trim_spread.py splits into the trimmed spread's
terms. The kit's standard cell that loads `hit` comes from the kit under
$PDK_ROOT through signoff; no deck names a path of this machine.

## Set-up and use

From the project's root, with the tools named under Sign-off on the machine:

    make sim      # the whole channel at typical: hits, ToA, ToT, trim code, power
    make check    # the README's test command: logic, tests, then signoff run on each configuration

Each makes what it needs first: the venv build/venv with numpy, pytest,
klayout and matplotlib (`make venv`), the logic's Icarus images, the drawn
cells' GDS and their extraction. Other targets: `make logic-bench` (the
logic's two Icarus benches), `make flow` (the logic through OpenROAD),
`make model-params` (the model's parameter sets at the four corners, committed
in model/params/), `make datasheet-runs` and `make datasheet-plots` (the
datasheet's sweeps and plots, by hand, not in CI).

`.ci/run` does the same from a fresh clone (it installs make and Python's
venv if missing) and prints the simulations' single-thread seconds and its
wall time.

## Layout of the project

cells/ (blocks), benches/ (ngspice decks; benches/lib holds the sensor model,
the logic's d_cosim wrappers, the bench stimulus for the code sweeps, the
shared ramp rig and the settled start with its DC search; benches/model the
model bench's block decks), rtl/ (the logic and its d_cosim wrapper), tb/
(the logic's Icarus benches: alone with a behavioural comparator, and on the
model's channel), model/ (the real-number model, its bench's driver, the
parameter sets in model/params/), flow/ (the OpenROAD flow script, its
configuration, SDC and slack script), measure/ (jitter, threshold and hit
extraction, the supply power by block, Python), tests/ (pytest; bad inputs in
tests/cases/; the planted faults' patches in tests/faults/), layout/ (the
klayout.db script that draws the discriminator and the DAC, and the
extraction's dummy-dropping step), signoff/ (limits copied from the lock, the
configurations, the shared blocks file, the 16-crossing scan configuration
and the datasheet's benches' configuration, pending list), docs/ (datasheet,
review table, design failures, the layouts' pictures and the datasheet's
plots, the scripts that make them and lay out the README's tables and the
trimmed spread's terms), .ci/ (CI and its count of simulation seconds).
