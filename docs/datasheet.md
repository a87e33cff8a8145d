# figtoa datasheet

Timing front-end channel IP for thin low-gain avalanche sensors (UFSD), SKY130,
1.8 V devices. Characterisation datasheet: every figure names its corner, its
view (the real-number model, the schematic, or a drawn block's extraction) and
the run that made it.

## What it is

figtoa amplifies a sensor's charge and gives one digital `hit` per pulse: its
rising edge is the time of arrival (ToA), its width the time over threshold
(ToT). A leading-edge discriminator fires at a static threshold that a 6-bit
current DAC trims; at start-up a binary search in the logic (figtoa_cal) finds
the code at which the discriminator stops firing on its own baseline (the
toggle code c0) and sets c0 + n3 (n3 = 15, 3 fC at typical). Nothing in the
signal path compensates offsets, so the path carries no switch or clock.

- ToA jitter for 8 fC into 3.4 pF: 20.5 ps at tt, at most 25.4 ps over the corners (a .noise estimate).
- Threshold after trim: 2.95 fC at tt; 2.75 to 3.30 fC over the corners; 2.80 to 3.25 fC over 20 mismatch samples.
- Supply power: 5.98 mW at tt; area of the drawn blocks 15,285 um2 (discriminator and DAC), about 104,000 um2 for the whole channel with the estimates of the undrawn blocks and the logic.
- A real-number SystemVerilog model whose ToA agrees with the transistors within 21 ps over 6 to 20 fC at tt.

## Block diagram

```
 sensor (bench)          figtoa (cells/figtoa.spice)                                 hit -> TDC, logic
 I(t) || Cdet --in--> TIA --tout--> [3 pF] gain stage --gout--> disc: preamp -> comparator --> hit
                      (Rf 10.7k)                 ref ---------> (inn)           (hysteresis)
                                      replica ---^  ^--- DAC: code*Ilsb - 24*Ilsb
      bias (beta multiplier) --vbn,vbp,vcn,vbr--> TIA, gain, DAC, disc
      figtoa_cal (rtl/figtoa_cal.sv): clk, rst_n, start, n3 --> code d[5:0] --> DAC;  hit --> figtoa_cal
```

| block | cell | drawn | what it is |
|---|---|---|---|
| bias | figtoa_bias | no (estimate) | beta multiplier with start-up; Iref about 18 uA at tt (17.9 uA after a supply ramp, startup bench); vbr, VDD/5 over a res_high_po, for the DAC |
| TIA | figtoa_tia | no (estimate) | shunt-feedback, Rf 10.7 kOhm, 400/0.15 low-Vt input at 1.5 mA, follower output |
| gain stage | figtoa_gain | no (estimate) | AC-coupled (3 pF) degenerated cascode common source, gain about 5.5, with its replica on ref |
| DAC | figtoa_dac | yes | 63 PMOS unit sources steered into ref, 24-unit NMOS pedestal; step about 5.6 mV at the discriminator |
| discriminator | figtoa_disc | yes | resistively loaded low-Vt preamp, second stage, push-pull comparator with hysteresis, inverters |
| logic | figtoa_cal | through the stock flow | settle 128 clocks, 6 trials MSB first (majority of 15 samples each), two confirmations, result c0 + n3 |

## Pins

The analog top, `figtoa vdd vss in hit d5 d4 d3 d2 d1 d0` (cells/figtoa.spice):

| pin | type | direction | range and load |
|---|---|---|---|
| vdd | supply | in | 1.71 to 1.89 V; 5.98 mW at 1.8 V, tt |
| vss | ground | in | 0 V |
| in | analog | in (current into the node) | the sensor's pad: 2 to 6 pF (3.4 pF nominal); DC about 0.63 V (the TIA's input); charge 3 to 100 fC |
| hit | digital | out | rail to rail, rises for ToA, width ToT; drives one sky130_fd_sc_hd buffer and about 100 um of wire |
| d5..d0 | digital | in | DAC code, from figtoa_cal's code[5:0] (logic levels 0 / VDD) |

The logic, `figtoa_cal` (rtl/figtoa_cal.sv, synthesisable SystemVerilog):

| pin | type | direction | range |
|---|---|---|---|
| clk | digital clock | in | 40 MHz |
| rst_n | digital | in | asynchronous reset, active low, released synchronously to clk (timed as recovery and removal) |
| start | digital | in | one clock or longer: run the search again (recalibration) |
| hit | digital, asynchronous | in | the discriminator's output; two flip-flops bring it in |
| override | digital | in | puts code_in on the DAC (code sweeps, manual trim) |
| code_in[5:0] | digital | in | the DAC code while override is high |
| n3[5:0] | digital | in | codes above the toggle code; the IP's top ties 15 (3 fC at typical); a register bank above the IP may set it, and the code follows it once done without a new search |
| code[5:0] | digital | out | to d5..d0 |
| done | digital | out | the search has ended |
| err | digital | out | the search failed (code 0 did not fire, code 63 still fired, c0 + n3 > 63, or a confirmation disagreed), or, once done, c0 + n3 > 63; code is then 63 |

figtoa has no register interface of its own: a chip's register bank drives n3,
start and override and reads code, done and err.

## Default conditions

Unless a line says otherwise: typical process (tt), 1.8 V, 27 C, nominal
resistors and capacitors; the sensor a trapezoidal current of 1.2 ns base
(0.2 ns edges) into 3.4 pF; the DAC at the trim code c0 + 15 that the search
gives; the logic at 40 MHz. The corners of the specification are tt, ss_hot
(ss, 1.71 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.71 V, -20 C,
high) and ff_cold (ff, 1.89 V, -20 C, low); the crossed corner x_fs_hot_rl
(fs, 1.71 V, 85 C, low) is the worst of 16 crossings for the threshold and the
large charge (signoff/figtoa_crossings.toml).

## Figures

Views: "transistors" is the whole channel in ngspice with SKY130 devices, the
discriminator and the DAC from Magic's extraction of their drawn layouts
(capacitance only) and the bias, TIA and gain stage as schematics with junction
areas, estimated wire loads, MIM bottom plates and p-well junctions; "model" is
the real-number model in Icarus with parameters fitted to block simulations at
that corner; "logic" is the RTL in Icarus or the routed netlist.

Generated by `python3 docs/datasheet_table.py` from the runs named in its last column.

| parameter | conditions | tt | least .. largest (where) | limit | unit | view | run |
|---|---|---|---|---|---|---|---|
| Supply power | 1.8 V, idle at the trim code | 5.977 |  | <= 8 | mW | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA jitter (.noise estimate) | 8 fC into 3.4 pF, extracted discriminator | 20.46 | 16.35 (ff_cold) .. 25.4 (ss_hot) | <= 40 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim | every corner | 2.95 | 2.75 (ss_hot) .. 3.3 (ff_cold) | 1.8 to 4.2 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim, typical | tt | 2.95 |  | 2.5 to 3.5 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim, 20 mismatch samples | tt, fixed seeds |  | 2.8 (tt sample 15) .. 3.25 (tt sample 11) | 2.5 to 3.5 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Threshold sigma before trim (stretch) | tt, 20 samples at code 39 |  | 0.2852 (tt, sigma of 20 samples) | <= 0.3 (stretch) | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim, worst crossed corner | x_fs_hot_rl |  | 3.05 (x_fs_hot_rl) | 2.3 to 3.7 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Baseline toggle point less the search target | after the search | 0 | 0 (tt) .. 0 (tt) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Toggle point less the search target, 20 samples | tt |  | 0 (tt sample 1) .. 0 (tt sample 1) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Pulses of 5, 8, 12, 20 fC that fire | 3.4 pF | 4 | 4 (tt) .. 4 (tt) | 4 to 4 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Least ToT step between 5, 8, 12 and 20 fC | 3.4 pF | 0.2874 | 0.2874 (tt) .. 0.3582 (ss_hot) | >= 0.01 | ns | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA shift of an 8 fC pulse 25 ns after another | 3.4 pF | 4.5 | 3.5 (ss_cold) .. 4.6 (ss_hot) | -30 to 30 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA shift of an 8 fC pulse 25 ns after 100 fC | trim code | 16 | 11 (ss_cold) .. 17.6 (ff_cold) | -30 to 30 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| TIA loop phase margin | 6 pF | 75.07 | 73.47 (ss_cold) .. 76.5 (ff_cold) | >= 55 | deg | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Bias current after a supply ramp (the lower of 100 ns and 100 us) | ramp from 0 V | 17.9 | 12.92 (ss_cold) .. 20.67 (ff_cold) | >= 5 | uA | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| gout - ref after a 10 mV supply step | 1 ns edge | 1.837 | 1.583 (ff_cold) .. 2.152 (ss_hot) | <= 3 | mV | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA shift 5 ns after a 10 mV supply step | 8 fC | -0.17 | -0.27 (ff_cold) .. 3.15 (ss_cold) | -10 to 10 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| False hits after a 50 mV supply step | no charge | 0 | 0 (tt) .. 0 (tt) | <= 0 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Noisy 5 and 8 fC pulses that fire twice | seeded noise sized from .noise | 0 | 0 (tt) .. 0 (tt) | <= 0 | pulses | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Hits on the noisy baseline | between 12 pulses | 0 | 0 (tt) .. 0 (tt) | <= 0 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Discriminator hysteresis | block alone | 2.413 | 2.28 (ff_cold) .. 2.594 (ss_hot) | 1.9 to 2.8 | mV | transistors: the block extracted | R |
| DAC integral non-linearity | 64 codes, block alone | 0.1492 | 0.1381 (ff_cold) .. 0.1783 (ss_hot) | <= 0.5 | LSB | transistors: the block extracted | R |
| Model ToA less the transistors', 6 to 20 fC | tt, trim code | 20.35 |  | <= 40 | ps | model (parameters from block simulations at the corner) | R |
| Model's effective threshold | tt, trim code | 2.818 |  | 2.5 to 3.5 | fC | model (parameters from block simulations at the corner) | R |
| Failed checks of the logic on the model's channel | worst-noise corner's set | 0 |  | <= 0 | failures | logic (RTL, Icarus) | R |
| Logic outputs unknown after reset | Icarus | 0 |  | <= 0 | outputs | logic (RTL, Icarus) | R |
| Searches off by more than a step, of 1000 at 9.6 mV rms | behavioural comparator | 5 |  | <= 10 | searches | logic (RTL, Icarus) | R |
| Logic: routed DRC violations | sky130hd, 40 MHz | 0 |  | <= 0 | violations | logic (OpenROAD flow, routed) | R |
| Logic: antenna violations | sky130hd | 0 |  | <= 0 | violations | logic (OpenROAD flow, routed) | R |
| Logic: setup slack, slow, 5 % derate | ss 100 C 1.60 V | 1.883 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |
| Logic: hold slack, slow, 5 % derate | ss 100 C 1.60 V | 0.2301 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |
| Logic: setup slack, fast, 5 % derate | ff -40 C 1.95 V | 2.308 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |
| Logic: hold slack, fast, 5 % derate | ff -40 C 1.95 V | 0.1417 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |

Run R: `taskset -c 0,1 bash .ci/run` (the README's test command, `make
check`, with every configuration's `signoff run`) in a fresh clone of commit
7f425ae with an empty HOME, on 2026-12-21; every configuration SIGNOFF PASS.
An earlier run of the same command on 26c12a8 gave the same values, to the
last digit of values.csv.


Jitter is sigma-v from .noise over the slope at the threshold crossing: an
estimate, since ngspice's transient carries no device noise.

## Curves

### ToA and ToT against charge

![ToA and ToT against charge](ds_toa_tot.png)

The model's curves (3 to 100 fC) and the transistors' points (the model
bench's own transistor run at 6 to 20 fC; the burst bench at 5, 8, 12 and 20
fC; the large bench's ToT at 40 and 100 fC), tt, trim code. Made by `python3
docs/model_plots.py build/signoff/figtoa/spec` from run R (named under
Figures). The walk from 5
to 20 fC is about 480 ps; ToT rises monotonically with charge (row
tot_monotonic). The model leaves the AC coupling's 0.3 us high-pass out and
compresses the chain with one parameter, fitted on a 30 fC pulse: its ToT
runs a few % long at 6 to 20 fC (model bench: 2.14 against 2.11 ns at 6 fC,
3.27 against 3.06 ns at 20 fC, tt) and short for large charges (4.31 against
5.12 ns at 100 fC; 3.76 against 3.59 ns at 40 fC): past 20 fC its ToT is an estimate.

### Jitter against charge and sensor capacitance

![Jitter against charge](ds_jitter_charge.png)
![Jitter against capacitance](ds_jitter_cdet.png)

`make datasheet-runs` on the working tree of commit acc874e (the jitter
bench with `--at q=... --at cdet=...`, `signoff sim signoff/figtoa.toml
jitter --corner tt`), tt, .noise estimate:

| charge (fC) | 3 | 4 | 5 | 6 | 8 | 12 | 20 |
|---|---|---|---|---|---|---|---|
| jitter at 3.4 pF (ps) | 61.6 | 35.1 | 28.1 | 24.5 | 20.5 | 16.6 | 13.4 |
| jitter at 6 pF (ps) | (does not fire) | 99.1 | 46.3 | 35.2 | 26.9 | 20.7 | 16.0 |

| sensor capacitance (pF), 8 fC | 2 | 3.4 | 4.5 | 6 |
|---|---|---|---|---|
| jitter (ps) | 17.2 | 20.5 | 23.1 | 26.9 |

3 fC into 6 pF sits at the threshold and does not fire. The noise at the
preamp's output moves little with the capacitance (21.3 mV at 2 pF, 20.7 mV at
6 pF); the jitter rises through the slope.

### The DAC's transfer

![DAC transfer](ds_dac_transfer.png)

gout - ref on the baseline at each code (the model bench's chain deck,
transistors, DAC extracted) and the model's threshold in charge at each code
from ten below the trim code to 63, tt. Step 5.62 mV at the
discriminator's input, INL 0.07 LSB over the 64 codes in that deck (the
DAC's own block deck: row dac_inl, 0.15 LSB at tt); the model's threshold
rises by 0.18 fC a code below the trim code and 0.21 fC a code above it on
average, steeper towards 63 as the chain compresses (1.02 fC at code 29, 2.82
fC at the trim code 39, 7.85 fC at 63; the model bench's run at tt in run R).

### Threshold over the corners and the crossed corner

![Threshold over corners](ds_threshold_corners.png)

The threshold bench (the logic's real search from a supply ramp, then 0.05 fC
steps of charge), transistors, from run R (`make datasheet-plots
SIGNOFF=build/signoff`).

### The trimmed threshold's spread

![Trimmed threshold histogram](ds_trim_histogram.png)

The 20 mismatch samples of the mismatch bench at tt (fixed seeds), trimmed and
untrimmed (code 39), from run R (`make datasheet-plots SIGNOFF=build/signoff`). Its terms, from `python3 docs/trim_spread.py`
on the same run (sigma over the samples, fC; design review E1): toggle error
0.000, DAC step 0.037, the chain's gain 0.073, D (hysteresis,
the comparator's dynamic term and quantization) 0.058, staircase rounding
0.014; root sum of squares 0.102 against the samples' 0.121.

### Temperature and supply

![Against temperature](ds_temp.png)
![Against supply](ds_supply.png)

`make datasheet-runs` (the same run): the jitter, threshold and channel
benches at the tt process with `--at temp=-20,0,27,50,85` and `--at
vdd=1.71,1.8,1.89`:

| temperature (C) | -20 | 0 | 27 | 50 | 85 |
|---|---|---|---|---|---|
| jitter (ps) | 18.7 | 19.4 | 20.5 | 21.3 | 22.3 |
| threshold (fC) | 3.10 | 3.00 | 2.95 | 2.90 | 2.85 |
| power (mW) | 5.22 | 5.54 | 5.98 | 6.32 | 6.86 |

| supply (V) | 1.71 | 1.80 | 1.89 |
|---|---|---|---|
| jitter (ps) | 20.7 | 20.5 | 20.2 |
| threshold (fC) | 2.85 | 2.95 | 3.00 |
| power (mW) | 5.54 | 5.98 | 6.43 |

Power rises with temperature because every current follows the constant-gm
reference.

### Power by block

![Power by block](ds_power_blocks.png)

One operating point at the trim code, tt (`make datasheet-runs`, the same
run: `signoff sim signoff/scan/datasheet.toml power_blocks --corner tt`, benches/power_blocks.sp
and measure/power_blocks.py: each device terminal's current on vdd, summed by
block): bias 0.38, TIA 3.40, gain stage 1.18, DAC 0.29, discriminator 0.72
mW; 5.98 mW in all, the channel bench's power_mw within 0.1 %.

### Area

![Area by block](ds_area.png)

Drawn (signoff's figtoa_disc.area_um2 and figtoa_dac.area_um2 from the analog
configurations, run R): discriminator 2,700 um2, DAC 12,585 um2. Not drawn yet, a
labelled estimate: k x (sum of m W L of the transistors + the resistors' body
areas) + the MIM capacitors' areas, with k = 4.5, the drawn blocks' own ratio
of drawn area (less MIM) to device area (4.0 for the DAC, 10.6 for the
discriminator: the whiskers): bias about 8,200 um2, TIA about 61,200 um2 (of
which 56,800 um2 of MIM, mostly its supply filter), gain stage about 15,900
um2. The logic: 488 standard cells, 3,617 um2 of cells at 49 % utilisation
(flow/run.sh, sky130hd; its report of run R). The channel then comes to about 104,000 um2 before
wiring and guard rings.

## The real-number model

model/figtoa_model.sv, charge in and hit out, reads like its equations:

- sensor: the trapezoid of Q / 1 ns, 1.2 ns base, T_D after the charge;
- TIA: two equal poles TAU_A, transimpedance G;
- gain stage: the input device's compression c = a / (1 + a / V_C), then two equal poles TAU_B;
- DAC: the discriminator's baseline u0 = PEDESTAL - STEP x code;
- noise: the TIA's series noise through the sensor's capacitance, shaped by the same poles, seeded, scaled to NOISE_MV rms (.noise of gout - ref at the toggle code);
- discriminator: a hit starts when u rises above V_UP and ends when it falls below V_DN (the hysteresis); the output rises T_ON after the overdrive's area since the crossing reaches K_ON (T_ON + K_ON / Vod for a step), and falls T_OFF after u falls below V_DN.

Its parameters are never typed in: the model bench (`model/bench.py`, a
command bench of signoff/figtoa.toml) simulates the blocks at the corner
through signoff's models and netlist (benches/model/chain.sp: the DAC's
transfer, the chain's response to 1 and 30 fC, .noise; benches/model/disc.sp:
the discriminator's trip points and its delay against overdrive on the model
chain's own pulses), fits them, runs the model in Icarus, and compares its ToA
with the transistors' own run (benches/model/toa.sp, 6 to 20 fC at the trim
code). `make model-params` (`signoff sim signoff/figtoa.toml model --corner
tt,ss_hot,ss_cold,ff_cold -j 4`, on the working tree of commit 059e92d;
run R repeats its figures at tt) gave:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| the chain's peak for 1 fC at gout - ref (mV) | 35.29 | 36.49 | 33.5 | 32.39 |
| peaking time from the pulse's start, transistors (ns) | 1.907 | 2.188 | 2.167 | 1.673 |
| peaking time, model (ns) | 1.908 | 2.192 | 2.17 | 1.672 |
| G (mV/uA) | 64.13 | 79.58 | 71.22 | 49.79 |
| TAU_A (ns) | 0.3691 | 0.4587 | 0.446 | 0.2881 |
| TAU_B (ns) | 0.3691 | 0.4587 | 0.446 | 0.3036 |
| T_D (ns) | 0.124 | 0.1532 | 0.1669 | 0.09273 |
| V_C (mV) | 1528 | 1734 | 1017 | 1468 |
| PEDESTAL (mV) | 134.1 | 128.9 | 126.3 | 138.9 |
| STEP (mV) | 5.617 | 5.387 | 5.281 | 5.846 |
| V_UP (mV) | 2.114 | 2.495 | 2.422 | 1.483 |
| V_DN (mV) | -0.4067 | -0.2752 | 0.0515 | -0.8084 |
| offset, (V_UP + V_DN) / 2 (mV) | 0.8539 | 1.11 | 1.237 | 0.3374 |
| hysteresis, V_UP - V_DN (mV) | 2.521 | 2.77 | 2.371 | 2.292 |
| T_ON (ns) | 0.7281 | 0.826 | 1.027 | 0.5893 |
| K_ON (mV ns) | 1.6 | 2.913 | 1.3 | 1.2 |
| T_OFF (ns) | 1.18 | 1.452 | 1.59 | 0.9512 |
| NOISE_MV (mV rms) | 5.081 | 5.76 | 4.327 | 4.321 |
| toggle code, transistors (DC search) | 24 | 24 | 24 | 24 |
| toggle code, model | 24 | 24 | 24 | 24 |
| model's threshold at the trim code (fC) | 2.818 | 2.652 | 2.866 | 3.18 |
| model's jitter at 8 fC, 100 seeded pulses (ps) | 20.95 | 24.61 | 21.97 | 17.75 |
| ToA at 6 fC, transistors (ns) | 2 | 2.276 | 2.477 | 1.741 |
| ToA at 6 fC, model (ns) | 2.02 | 2.298 | 2.504 | 1.758 |
| ToA at 20 fC, transistors (ns) | 1.627 | 1.876 | 2.072 | 1.379 |
| ToA at 20 fC, model (ns) | 1.64 | 1.884 | 2.092 | 1.386 |
| toa_error_ps, largest over 6 to 20 fC (ps) | 20.35 | 22.14 | 26.55 | 17.47 |

The row model_agreement (at most 40 ps at tt) reads toa_error_ps. The model is
late by 17 to 27 ps at every corner; about 9 to 13 ps of it is the chain's
leading edge (four equal-pole sections do not quite follow the real edge at
10 to 45 % of its peak), the rest the discriminator's delay as characterised
on its own. Its threshold at tt, 2.82 fC, sits 0.13 fC below the transistors'
2.95 fC (the threshold bench's 0.05 fC staircase and the comparator's
behaviour at a few mV of overdrive). Its jitter at 8 fC from its own seeded
noise, 20.9 ps at tt over 100 pulses, follows the jitter bench's .noise
estimate at every corner (20.5, 25.4, 21.3 and 16.3 ps at tt, ss_hot, ss_cold
and ff_cold in run R).

model/params/ holds the four sets (generated, with their command in their
first lines); the logic's bench around the model reads the set with the
largest noise (ss_hot, 5.76 mV rms). The model bench prints how far a fresh
set has moved from the committed one (row model_params_current, at most 1 %).

## The logic

- Start-up: 128 clocks of settling (3.2 us at 40 MHz), then six trials and two
  confirmations of 21 clocks each: done about 7.4 us after reset.
- Self-checking bench on the model's channel (tb/figtoa_logic_tb.sv, `make
  logic-bench`): toggle codes 1, 2, 24, 47, 48 at three baseline positions,
  out of range (0, 49, 63, every code firing), recalibration with start after
  the baseline moved ten codes, n3 changed once done (and out of range), the
  override, the channel's own threshold after trim (1.8 fC silent, 4.2 fC one
  hit), and 50 searches with the worst corner's noise: 0 failures; 0 of the 50 noisy searches off by more than a step, at 5.76 mV rms (ss_hot's set).
- The logic's own bench with a behavioural comparator (tb/figtoa_cal_tb.sv):
  reset test (no unknown output), and 1000 searches at 9.6 mV rms of
  band-limited noise: 5 of 1000 end more than a step off (row
  search_noise, at most 10).
- The stock OpenROAD flow (flow/run.sh, ORFS, sky130hd, 40 MHz, CORNERS slow
  and fast, a 5 % derate): 0 routed DRC violations, 0 antenna violations;
  derated worst slack setup 1.88 ns / hold 0.23 ns at slow (ss, 100 C, 1.60 V)
  and setup 2.31 ns / hold 0.14 ns at fast (ff, -40 C, 1.95 V). The worst setup
  is the 2.5 ns bound on hit's way to its first flip-flop; register to
  register has about 13 ns.

## Not characterised

- The bias, TIA and gain stage are not drawn: their figures are from
  schematics with estimated parasitics, their areas estimates.
- The model leaves out the AC coupling's high-pass (trains of pulses) and the
  parallel noise; its large-charge ToT is an extrapolation of one compression
  parameter.
- Jitter is a .noise estimate; no transient noise analysis exists in ngspice.
