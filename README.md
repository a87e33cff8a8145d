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
`.ci/run` (which calls `make check`: the logic, the tests, the layouts and
their extraction, then `signoff run` on each configuration in signoff/) in a
fresh clone of commit c64f67d, with an empty HOME, on 2026-12-21, on an 8-core
machine (commits after it change documents, comments, the wording of one pending row and the context lines of the circuit fault's patch; `signoff run signoff/figtoa_disc.toml` on 8a0ccbe still catches both faults): CI's wall time was 27 min 56 s (R11), 1376 s of it in the spec
check of figtoa.toml, which ran beside the other three configurations.

The discriminator and the DAC are simulated from Magic's extraction of
their drawn layouts (capacitance only; dummy transistors dropped and
identical parallel fingers folded, see Layout below) in every bench of figtoa.toml and figtoa_crossings.toml: the
row `jitter` reads the extracted discriminator. The bias, the TIA and the
gain stage are schematics: SKY130 transistors with kit resistors and
capacitors, junction areas and estimated wire loads; signoff's report
notes them as "simulated from the SPICE netlist, with no layout extracted",
and its values.csv marks the figures' netlist "schematic" for that reason.
The tables are laid out by `python3 docs/results_table.py CONFIG` from that
run's reports; the figures and their words are signoff's.

### signoff/figtoa.toml: the specification's corners and 20 mismatch samples

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 hits (at least 1, at most 1) at tt | met |
| function | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| power | <= 8 mW | tt | 5.75083 mW (at most 8) at tt | met |
| jitter | <= 40 ps | tt, ss_hot, ss_cold, ff_cold | 25.3769 ps (at most 40) at ss_hot; 4 values from 16.555 to 25.377 | met |
| jitter_stretch | <= 25 ps | tt | 20.5905 ps (at most 25) at tt | stretch, met |
| toggle | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| threshold | >= 1.8 and <= 4.2 fC | tt, ss_hot, ss_cold, ff_cold | 2.7 fC (at least 1.8, at most 4.2) at ss_hot; 4 values from 2.7 to 3.3 | met |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 2.95 fC (at least 2.5, at most 3.5) at tt | met |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 mismatch samples | 3.4 fC (at least 2.5, at most 3.5) at tt sample 11; 20 values from 2.8 to 3.4 | met |
| threshold_sigma_untrimmed | <= 0.3 fC | tt, 20 mismatch samples | 0.2455391 fC (at most 0.3) at tt, sigma of 20 samples | stretch, met |
| fires | >= 4 and <= 4 hits | tt, ss_hot, ss_cold, ff_cold | 4 hits (at least 4, at most 4) at tt; 4 values from 4 to 4 | met |
| tot_monotonic | >= 0.01 ns | tt, ss_hot, ss_cold, ff_cold | 0.311842 ns (at least 0.01) at ff_cold; 4 values from 0.31184 to 0.38303 | met |
| pair | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 6.98299 ps (at least -30, at most 30) at ss_hot; 4 values from 2.2752 to 6.983 | met |
| phase_margin | >= 55 deg | tt, ss_hot, ss_cold, ff_cold | 75.9413 deg (at least 55) at ss_cold; 4 values from 75.941 to 78.251 | met |
| startup | >= 5 uA | tt, ss_hot, ss_cold, ff_cold | 12.9237 uA (at least 5) at ss_cold; 4 values from 12.924 to 20.67 | met |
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
| threshold_margin | >= 2.3 and <= 3.7 fC | tt, ss_hot, ss_cold, ff_cold | 2.7 fC (at least 2.3, at most 3.7) at ss_hot; 4 values from 2.7 to 3.3 | met |
| noise_double_fire | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_missed | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_baseline_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| large_charge | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 18.4 ps (at least -30, at most 30) at ff_cold; 4 values from 11.8 to 18.4 | met |
| supply_peak | <= 3 mV | tt, ss_hot, ss_cold, ff_cold | 2.15324 mV (at most 3) at ss_hot; 4 values from 1.5407 to 2.1532 | met |
| supply_toa | >= -10 and <= 10 ps | tt, ss_hot, ss_cold, ff_cold | 3.26 ps (at least -10, at most 10) at ss_cold; 4 values from -0.23 to 3.26 | met |
| supply_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |

Verdict of that run: OPEN.

### signoff/figtoa_crossings.toml: the worst crossed corner

The specification's ranges allow corners beyond the locked four; a scan of
every bench at 16 crossings (`signoff/scan/crossed16.toml`, run by hand on
the schematic, see docs/review.md) found the worst of the rows that guard a
fix at fs, 85 C, 1.71 V with low-ohmic resistors and capacitors
(x_fs_hot_rl). This configuration holds those rows there, on the drawn
discriminator and DAC. One row misses on the drawn discriminator and is on
the pending list after three recorded attempts (docs/failures.md; review
table L2): large_charge_crossed, 0.7 ps over its 30 ps (29.3 ps on the
schematic).

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| threshold_crossed | >= 2.3 and <= 3.7 fC | x_fs_hot_rl | 3 fC (at least 2.3, at most 3.7) at x_fs_hot_rl | met |
| toggle_crossed | >= -1 and <= 1 LSB | x_fs_hot_rl | 0 LSB (at least -1, at most 1) at x_fs_hot_rl | met |
| large_charge_crossed | >= -30 and <= 30 ps | x_fs_hot_rl | 30.7 ps (at least -30, at most 30) at x_fs_hot_rl | pending: missed by 0.7 ps: 30.7 ps at x_fs_hot_rl on the drawn discriminator (limit 30 ps), 29.3 ps on its schematic; the preamp outputs' wiring sets the extra 1.4 ps (29.3 ps with Magic's pa_p/pa_n capacitors removed). Attempts: compact redraw 30.7, OTA current doubled 30.9, preamp output wiring 16.1 to 14.2 fF 30.7. The locked row large_charge is met at the four corners (12 to 19 ps) |
| supply_peak_crossed | <= 3 mV | x_fs_hot_rl | 2.38554 mV (at most 3) at x_fs_hot_rl | met |
| supply_toa_crossed | >= -10 and <= 10 ps | x_fs_hot_rl | -3.32 ps (at least -10, at most 10) at x_fs_hot_rl | met |
| supply_hits_crossed | <= 0 hits | x_fs_hot_rl | 0 hits (at most 0) at x_fs_hot_rl | met |
| jitter_crossed | <= 40 ps | x_fs_hot_rl | 16.6663 ps (at most 40) at x_fs_hot_rl | met |

Verdict of that run: OPEN.

### signoff/figtoa_disc.toml and signoff/figtoa_dac.toml: the drawn blocks alone

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass
on both; each block deck simulates the extraction at tt, ss_hot and ff_cold.
Areas (signoff's figure CELL.area_um2): figtoa_disc 2700 um2,
figtoa_dac 12585 um2. The planted faults of figtoa_disc.toml
(review table F1, F2) are both caught.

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
| tt | 1.844 / 2.352 | 39 | 34.6 | 2.95 | 5.38 | 20.6 | 16.6 | 1.04 | 77.2 / 70.4 | 17.9 | 5.75 |
| ss_hot | 2.102 / 2.823 | 39 | 36.2 | 2.70 | 6.13 | 25.4 | 16.5 | 0.99 | 76.7 / 69.5 | 14.6 | 5.02 |
| ss_cold | 2.337 / 2.572 | 39 | 31.5 | 3.10 | 4.48 | 21.4 | 11.8 | 0.74 | 75.9 / 68.3 | 12.9 | 3.79 |
| ff_cold | 1.594 / 1.962 | 39 | 31.6 | 3.30 | 4.54 | 16.6 | 18.4 | 1.14 | 78.3 / 72.3 | 20.7 | 6.91 |

ToA is counted from the start of the sensor pulse to hit's half-swing edge;
it is about 0.43 ns later than on the schematic (1.41 ns at tt, the
schematic run below), the drawn comparator's wiring (review table L1). The search ended at 8.60 us after the
supply ramp's start at every corner, with err = 0 and toggle code 24 (toggle
error 0); the trim code is c0 + 15. The noise is the .noise of gout - ref at
the toggle code (noise bench, noise_circuit_mv); jitter is the .noise
estimate of the jitter bench. The untrimmed threshold's sigma (stretch row)
comes from a staircase at the fixed code 39, the code of the mismatch-free
typical search. docs/review.md names each finding of the design reviews
with the run that shows it.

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
tt,ss_hot,ss_cold,ff_cold --schematic` and `signoff sim signoff/figtoa.toml
mismatch --corner tt --samples 20 --schematic` on commit 92fd038 (the
same cells and benches), laid out by `python3 docs/drawn_vs_schematic.py`.
The mismatch samples are different draws in the two views (the drawn cells
have more, smaller devices), so that row gives each view's range.

| row | limit | where | drawn (extracted) | schematic | drawn - schematic | drawn's margin |
|---|---|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | ff_cold | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | ss_cold | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | ss_hot | 1 | 1 | +0 | 0 |
| function | >= 1 and <= 1 hits | tt | 1 | 1 | +0 | 0 |
| power | <= 8 mW | tt | 5.75083 | 5.73709 | +0.01374 | 2.249 |
| jitter | <= 40 ps | ff_cold | 16.5546 | 17.0151 | -0.4605 | 23.45 |
| jitter | <= 40 ps | ss_cold | 21.3829 | 21.6791 | -0.2962 | 18.62 |
| jitter | <= 40 ps | ss_hot | 25.3769 | 25.8424 | -0.4655 | 14.62 |
| jitter | <= 40 ps | tt | 20.5905 | 21.0286 | -0.4381 | 19.41 |
| jitter_stretch | <= 25 ps | tt | 20.5905 | 21.0286 | -0.4381 | 4.41 |
| toggle | >= -1 and <= 1 LSB | ff_cold | 0 | 0 | +0 | 1 |
| toggle | >= -1 and <= 1 LSB | ss_cold | 0 | 0 | +0 | 1 |
| toggle | >= -1 and <= 1 LSB | ss_hot | 0 | 0 | +0 | 1 |
| toggle | >= -1 and <= 1 LSB | tt | 0 | 0 | +0 | 1 |
| threshold | >= 1.8 and <= 4.2 fC | ff_cold | 3.3 | 3 | +0.3 | 0.9 |
| threshold | >= 1.8 and <= 4.2 fC | ss_cold | 3.1 | 2.75 | +0.35 | 1.1 |
| threshold | >= 1.8 and <= 4.2 fC | ss_hot | 2.7 | 2.45 | +0.25 | 0.9 |
| threshold | >= 1.8 and <= 4.2 fC | tt | 2.95 | 2.65 | +0.3 | 1.15 |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 2.95 | 2.65 | +0.3 | 0.45 |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 samples | 2.8 to 3.4 | 2.55 to 3 | | 0.1 |
| threshold_sigma_untrimmed | <= 0.3 fC | sigma over samples | not in values.csv: see the results tables | | | |
| fires | >= 4 and <= 4 hits | ff_cold | 4 | 4 | +0 | 0 |
| fires | >= 4 and <= 4 hits | ss_cold | 4 | 4 | +0 | 0 |
| fires | >= 4 and <= 4 hits | ss_hot | 4 | 4 | +0 | 0 |
| fires | >= 4 and <= 4 hits | tt | 4 | 4 | +0 | 0 |
| tot_monotonic | >= 0.01 ns | ff_cold | 0.311842 | 0.339027 | -0.02719 | 0.3018 |
| tot_monotonic | >= 0.01 ns | ss_cold | 0.354055 | 0.336434 | +0.01762 | 0.3441 |
| tot_monotonic | >= 0.01 ns | ss_hot | 0.383026 | 0.332904 | +0.05012 | 0.373 |
| tot_monotonic | >= 0.01 ns | tt | 0.351021 | 0.333876 | +0.01715 | 0.341 |
| pair | >= -30 and <= 30 ps | ff_cold | 4.72897 | 6.36471 | -1.636 | 25.27 |
| pair | >= -30 and <= 30 ps | ss_cold | 2.27518 | 2.32062 | -0.04544 | 27.72 |
| pair | >= -30 and <= 30 ps | ss_hot | 6.98299 | 6.39698 | +0.586 | 23.02 |
| pair | >= -30 and <= 30 ps | tt | 6.42885 | 5.6429 | +0.7859 | 23.57 |
| phase_margin | >= 55 deg | ff_cold | 78.2506 | 78.2506 | +0 | 23.25 |
| phase_margin | >= 55 deg | ss_cold | 75.9413 | 75.9413 | +0 | 20.94 |
| phase_margin | >= 55 deg | ss_hot | 76.6918 | 76.6918 | +0 | 21.69 |
| phase_margin | >= 55 deg | tt | 77.2037 | 77.2037 | +0 | 22.2 |
| startup | >= 5 uA | ff_cold | 20.67 | 20.6701 | -0.0001 | 15.67 |
| startup | >= 5 uA | ss_cold | 12.9237 | 12.9237 | +0 | 7.924 |
| startup | >= 5 uA | ss_hot | 14.6264 | 14.6264 | +0 | 9.626 |
| startup | >= 5 uA | tt | 17.8967 | 17.8968 | -0.0001 | 12.9 |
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
| threshold_margin | >= 2.3 and <= 3.7 fC | ss_cold | 3.1 | 2.75 | +0.35 | 0.6 |
| threshold_margin | >= 2.3 and <= 3.7 fC | ss_hot | 2.7 | 2.45 | +0.25 | 0.4 |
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
| large_charge | >= -30 and <= 30 ps | ff_cold | 18.4 | 18 | +0.4 | 11.6 |
| large_charge | >= -30 and <= 30 ps | ss_cold | 11.8 | 11.8 | +0 | 18.2 |
| large_charge | >= -30 and <= 30 ps | ss_hot | 16.5 | 16.5 | +0 | 13.5 |
| large_charge | >= -30 and <= 30 ps | tt | 16.6 | 16.6 | +0 | 13.4 |
| supply_peak | <= 3 mV | ff_cold | 1.54066 | 1.61521 | -0.07455 | 1.459 |
| supply_peak | <= 3 mV | ss_cold | 1.76859 | 1.809 | -0.04041 | 1.231 |
| supply_peak | <= 3 mV | ss_hot | 2.15324 | 2.14696 | +0.00628 | 0.8468 |
| supply_peak | <= 3 mV | tt | 1.80932 | 1.84417 | -0.03485 | 1.191 |
| supply_toa | >= -10 and <= 10 ps | ff_cold | 0.23 | -1.2 | +1.43 | 9.77 |
| supply_toa | >= -10 and <= 10 ps | ss_cold | 3.26 | -0.53 | +3.79 | 6.74 |
| supply_toa | >= -10 and <= 10 ps | ss_hot | -0.05 | -1.35 | +1.3 | 9.95 |
| supply_toa | >= -10 and <= 10 ps | tt | -0.23 | -1.05 | +0.82 | 9.77 |
| supply_hits | <= 0 hits | ff_cold | 0 | 0 | +0 | 0 |
| supply_hits | <= 0 hits | ss_cold | 0 | 0 | +0 | 0 |
| supply_hits | <= 0 hits | ss_hot | 0 | 0 | +0 | 0 |
| supply_hits | <= 0 hits | tt | 0 | 0 | +0 | 0 |

Where a row moved by more than its margin allowed, and why:
- **threshold** (and threshold_typical, threshold_margin, threshold_mismatch):
  0.25 to 0.35 fC higher drawn, at every corner. The drawn comparator
  decides later: its block deck's delay at 20 mV of overdrive is 911 ps at
  tt in this CI run against 475 ps on the schematic, the wiring's
  capacitance (467 ps with Magic's wiring capacitors removed from the first
  drawing), and a short pulse needs more overdrive. The layout was redrawn
  compact (review table L1), which took the delay from 983 ps to about
  920 ps, and the step was re-centred for the drawn cell by Rx in the bias
  (61.8 um, the plan's recipe R7): the schematic now sits 0.3 fC low, the
  drawn view at 2.95 fC at tt; threshold_mismatch keeps 0.1 fC of margin.
- **large_charge_crossed** (figtoa_crossings.toml): 30.7 ps drawn against
  29.3 ps; the preamp outputs' wiring (review table L2). Pending.
- jitter is 0.3 to 0.5 ps lower drawn at every corner; the jitter bench's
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
