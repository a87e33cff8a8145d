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
                      (Rf 10.7k)   divider from a  ref ---> (inn)       (hysteresis)
                                   tracking node   ^
                                   replica --------+ code*Ilsb - 24*Ilsb
                  bias ---vbn,vbp,vcn---> DAC <--d[5:0]-- figtoa_cal (rtl/, SystemVerilog)
```

| block | file | what it is |
|---|---|---|
| bias | cells/bias.spice `figtoa_bias` | beta multiplier (K = 4, res_high_po), start-up that acts only while the loop is off; designed for Iref = 20 uA |
| TIA | cells/tia.spice `figtoa_tia` | shunt-feedback TIA: low-Vt NMOS input, NMOS cascode with split current, low-Vt source follower, Rf 10.7 kOhm |
| gain | cells/gain.spice `figtoa_gain` | AC-coupled (3 pF MIM) degenerated cascode common source designed for a gain of 4 to 6, bias from an Iref-tracking node; identical replica drives `ref` |
| DAC | cells/dac.spice `figtoa_dac` (written by cells/gen/dac.py) | 63 PMOS unit sources steered into `ref`, 24-unit NMOS pedestal; designed for a step of 6.3 mV at the discriminator input (0.18 fC) |
| disc | cells/disc.spice `figtoa_disc` | resistively loaded NMOS preamp, second stage, push-pull comparator with hysteresis designed for 0.3 to 0.5 of a step, inverters to `hit` |
| channel, top | cells/channel.spice, cells/figtoa.spice | the blocks with estimated wire loads; bias + one channel |
| logic | rtl/figtoa_cal.sv | settle 128 clocks, MSB-first search (each trial from code 0, majority of 15 samples), confirmation at max(c0 - 2, 0) and c0 + 1, result c0 + N3 (N3 = 15), err, override |

## Results

Every row of the locked limits and the project's own row, from one run of
`.ci/run` (which calls `make check`, whose last step is
`signoff run signoff/figtoa.toml`) in a fresh clone of commit 2dab3ff, on
2026-12-20; CI's wall time was 20 min 48 s (R11). Every figure comes from the
schematic: every analog block as SKY130 transistors with kit resistors and
capacitors, junction areas and estimated wire loads, nothing drawn or
extracted yet. The row `jitter` asks for the extracted discriminator; its
figure is the schematic's until the discriminator is drawn (`layout_disc` in
signoff/pending). The table is laid out by `python3 docs/results_table.py
build/signoff/figtoa/report.json` from that run's report; the figures and
their words are signoff's.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 hits (at least 1, at most 1) at tt | met |
| function | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| power | <= 8 mW | tt | 4.99248 mW (at most 8) at tt | met |
| jitter | <= 40 ps | tt, ss_hot, ss_cold, ff_cold | 34.5171 ps (at most 40) at ss_hot; 4 values from 25.865 to 34.517 | met |
| jitter_stretch | <= 25 ps | tt | 30.2002 ps (at most 25) at tt | stretch, missed (gates nothing) |
| toggle | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| threshold | >= 1.8 and <= 4.2 fC | tt, ss_hot, ss_cold, ff_cold | 3.15 fC (at least 1.8, at most 4.2) at ss_hot; 4 values from 3 to 3.15 | met |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 3 fC (at least 2.5, at most 3.5) at tt | met |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 mismatch samples | 3.25 fC (at least 2.5, at most 3.5) at tt sample 7; 20 values from 3 to 3.25 | met |
| threshold_sigma_untrimmed | <= 0.3 fC | tt, 20 mismatch samples | 0.2099499 fC (at most 0.3) at tt, sigma of 20 samples | stretch, met |
| fires | >= 4 and <= 4 hits | tt, ss_hot, ss_cold, ff_cold | 4 hits (at least 4, at most 4) at tt; 4 values from 4 to 4 | met |
| tot_monotonic | >= 0.01 ns | tt, ss_hot, ss_cold, ff_cold | 0.347729 ns (at least 0.01) at ff_cold; 4 values from 0.34773 to 0.47169 | met |
| pair | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 7.51449 ps (at least -30, at most 30) at ss_hot; 4 values from 4.8038 to 7.5145 | met |
| phase_margin | >= 55 deg | tt, ss_hot, ss_cold, ff_cold | 78.6051 deg (at least 55) at ss_hot; 4 values from 78.605 to 79.901 | met |
| startup | >= 5 uA | tt, ss_hot, ss_cold, ff_cold | 13.0752 uA (at least 5) at ss_cold; 4 values from 13.075 to 20.987 | met |
| model_agreement | <= 40 ps | tt | there is no [[bench]] named model yet | pending: no figure: the real-number SystemVerilog model and its bench (model, command bench) are not built yet |
| logic_bench | <= 0 failures | tt | 1 of 1 runs gave no value: at tt, no line 'failures = number' was printed (only: search_noise_misses, rtl_failures, reset_unknown_outputs); see build/signoff/figtoa/spec/logic/tt/command.log | pending: no figure: the self-checking bench around the model is not built yet; the logic's own Icarus bench (make logic-bench, behavioural comparator) prints rtl_failures = 0, which the row does not read |
| logic_reset | <= 0 outputs | tt | 0 outputs (at most 0) at tt | met |
| flow_route | <= 0 violations | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow (flow/run.sh, stock ORFS on sky130hd) is not built yet |
| flow_antenna | <= 0 violations | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| setup_slow | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| hold_slow | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| setup_fast | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| hold_fast | >= 0 ns | tt | there is no [[bench]] named flow yet | pending: no figure: the logic's OpenROAD flow is not built yet |
| search_noise | <= 2 searches | tt | 0 searches (at most 2) at tt | met |

Verdict of that run: OPEN.

Diagnostic figures of the same run (benches' own lines, schematic):

| corner | ToA / ToT at 8 fC (ns) | trim code | gain (mV/fC) | undershoot (mV) | phase margin 3.4 pF (deg) | V across R_L (V) | Iref (uA) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.536 / 1.878 | 39 | 35.6 | 1.47 | 74.9 | 0.597 | 18.7 | 4.99 |
| ss_hot | 1.819 / 2.161 | 39 | 36.1 | 1.40 | 74.1 | 0.516 | 17.2 | 4.26 |
| ss_cold | 1.894 / 2.145 | 39 | 30.3 | 1.25 | 75.1 | 0.440 | 13.1 | 3.28 |
| ff_cold | 1.309 / 1.624 | 39 | 32.9 | 1.55 | 76.0 | 0.680 | 21.0 | 6.02 |

ToA is counted from the start of the sensor pulse to hit's half-swing edge.
The search ended at 8.60 us after the supply ramp's start at every corner,
with err = 0 and toggle code 24 (toggle error 0). The untrimmed threshold's
sigma (stretch row) comes from a staircase at the fixed code 39, the code of
the mismatch-free typical search.

## Sign-off

The project's sign-off is `signoff`, a tool this project needs on the machine
(with ngspice 45 built with d_cosim and Icarus' ivlng, and Icarus Verilog).
`signoff run signoff/figtoa.toml` runs every bench at the corners of the
locked limits and holds each figure to the specification; its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI
prints.

## Set-up and use

Two set-up commands, from the project's root (Python with numpy and pytest
for the measurement code and its tests):

    python3 -m venv build/venv && build/venv/bin/pip install numpy pytest
    export PATH=$PWD/build/venv/bin:$PATH

Then:

    make sim      # the whole channel at typical: hits, ToA, ToT, trim code, power
    make check    # the README's test command: logic, tests, logic bench, signoff run

`.ci/run` does the same from a fresh clone (it installs what it uses) and
prints its wall time.

## Layout of the project

cells/ (blocks), benches/ (ngspice decks; benches/lib holds the sensor model,
the logic's d_cosim wrapper and the shared rig), rtl/ (the logic and its
d_cosim wrapper), tb/ (the logic's Icarus bench), measure/ (jitter, threshold
and hit extraction, Python), tests/ (pytest; bad inputs in tests/cases/),
signoff/ (limits copied from the lock, configuration, pending list), docs/
(review table, design failures).
