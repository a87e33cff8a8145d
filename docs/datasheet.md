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

- ToA jitter for 8 fC into 3.4 pF: 20.5 ps at tt, at most 25.2 ps over the corners (a .noise estimate).
- Threshold after trim: 2.95 fC at tt; 2.85 to 3.20 fC over the corners; 2.95 to 3.25 fC over 20 mismatch samples.
- Supply power: 5.99 mW at tt, at most 7.54 mW over the four corners and the 16 crossings, which pair 85 C with 1.71 V and -20 C with 1.89 V; at 85 C with 1.89 V, a corner not among the crossings run, it is higher, over 8 mW at ff with low-ohmic resistors; area of the drawn blocks 15,285 um2 (discriminator and DAC), about 107,000 um2 for the whole channel with the estimates of the undrawn blocks and the logic.
- A real-number SystemVerilog model whose ToA agrees with the transistors within 26 ps over 6 to 20 fC at tt.
- Two channels on one bias (figtoa2): per channel at most 7.20 mW over the four corners; a 100 fC charge in one channel moves the other's ToA by at most 1.8 ps and fires no hit there.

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
| bias | figtoa_bias | no (estimate) | beta multiplier with start-up; Iref 18.5 uA at tt after a supply ramp (startup bench); Ir, VDD/5 over a res_high_po (17.9 uA at tt), through a folded-cascode OTA, for the DAC and the TIA's split current |
| TIA | figtoa_tia | no (estimate) | shunt-feedback, Rf 10.7 kOhm with 14 fF, 400/0.15 low-Vt input at 1.5 mA (1.1 mA of it on Ir), follower output |
| gain stage | figtoa_gain | no (estimate) | AC-coupled (3 pF) degenerated cascode common source, gain about 5.5, with its replica on ref |
| DAC | figtoa_dac | yes | 63 PMOS unit sources steered into ref, 24-unit NMOS pedestal; step about 5.6 mV at the discriminator |
| discriminator | figtoa_disc | yes | resistively loaded low-Vt preamp, second stage, push-pull comparator with hysteresis, inverters |
| logic | figtoa_cal | through the stock flow | settle 128 clocks, 6 trials MSB first (majority of 15 samples each), two confirmations, result c0 + n3 |

## Pins

The analog top, `figtoa vdd vss in hit d5 d4 d3 d2 d1 d0` (cells/figtoa.spice):

| pin | type | direction | range and load |
|---|---|---|---|
| vdd | supply | in | 1.71 to 1.89 V; 5.99 mW at 1.8 V, tt |
| vss | ground | in | 0 V |
| in | analog | in (current into the node) | the sensor's pad: 2 to 6 pF (3.4 pF nominal; the loop's phase margin is held at 2 and 6 pF at every corner, and printed at 3.4 pF); DC about 0.63 V (the TIA's input); charge 3 to 100 fC |
| hit | digital | out | rail to rail, rises for ToA, width ToT; drives one sky130_fd_sc_hd buffer and about 100 um of wire |
| d5..d0 | digital | in | DAC code, from figtoa_cal's code[5:0] (logic levels 0 / VDD) |

The logic, `figtoa_cal` (rtl/figtoa_cal.sv, synthesisable SystemVerilog):

| pin | type | direction | range |
|---|---|---|---|
| clk | digital clock | in | 40 MHz |
| rst_n | digital | in | asynchronous reset, active low, released synchronously to clk (timed as recovery and removal); after vdd rises from 0 V on a discharged chip it may be released once vdd is up, but after a supply interruption no sooner than 40 us after vdd is back (The logic) |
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

The two-channel cell, `figtoa2 vdd vss in_a hit_a da5..da0 in_b hit_b
db5..db0` (cells/figtoa2.spice): each channel's pins as figtoa's, one supply
pair and one bias for both; 14.4 mW at ff_cold, 1.89 V (both channels).
Its logic is two figtoa_cal sharing clk, rst_n and start
(rtl/figtoa_cal2_cosim.sv holds both for the benches' d_cosim).

## Default conditions

Unless a line says otherwise: typical process (tt), 1.8 V, 27 C, nominal
resistors and capacitors; the sensor a trapezoidal current of 1.2 ns base
(0.2 ns edges) into 3.4 pF; the DAC at the trim code c0 + 15 that the search
gives; the logic at 40 MHz. The corners of the specification are tt, ss_hot
(ss, 1.71 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.71 V, -20
C, high) and ff_cold (ff, 1.89 V, -20 C, low); the crossed corner
x_fs_hot_rl (fs, 1.71 V, 85 C, low) is the worst of the 16 crossings (85 C
with 1.71 V, -20 C with 1.89 V) for the large charge, the supply steps and
the supply power (85 C with 1.89 V, not among them, draws more: Power by
block), and it and x_sf_cold_rl (sf, 1.89 V, -20 C, low) give the highest
thresholds of the crossings rerun on the drawn view
(signoff/figtoa_crossings.toml).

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
| Supply power | 1.8 V, idle at the trim code | 5.987 |  | <= 8 | mW | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Supply power, the highest of the 16 crossings | x_fs_hot_rl: 85 C, 1.71 V, low-ohmic |  | 7.546 (x_fs_hot_rl) | <= 8 | mW | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA jitter (.noise estimate) | 8 fC into 3.4 pF, extracted discriminator | 20.45 | 16.38 (ff_cold) .. 25.22 (ss_hot) | <= 40 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim | every corner | 2.95 | 2.85 (ss_hot) .. 3.2 (ff_cold) | 1.8 to 4.2 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim, typical | tt | 2.95 |  | 2.5 to 3.5 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim, 20 mismatch samples | tt, fixed seeds |  | 2.95 (tt sample 6) .. 3.25 (tt sample 2) | 2.5 to 3.5 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Threshold sigma before trim (stretch) | tt, 20 samples at code 39 |  | 0.1777 (tt, sigma of 20 samples) | <= 0.3 (stretch) | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Effective threshold after trim, worst crossed corners | x_fs_hot_rl, x_sf_cold_rl |  | 3.2 (x_fs_hot_rl) .. 3.2 (x_fs_hot_rl) | 2.3 to 3.7 | fC | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Baseline toggle point less the search target | after the search | 0 | 0 (tt) .. 0 (tt) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Toggle point less the search target, 20 samples | tt |  | 0 (tt sample 1) .. 0 (tt sample 1) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Pulses of 5, 8, 12, 20 fC that fire | 3.4 pF | 4 | 4 (tt) .. 4 (tt) | 4 to 4 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Least ToT step between 5, 8, 12 and 20 fC | 3.4 pF | 0.3114 | 0.3114 (tt) .. 0.386 (ss_hot) | >= 0.01 | ns | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA shift of an 8 fC pulse 25 ns after another | 3.4 pF | 4.2 | 3.2 (ss_cold) .. 4.6 (ss_hot) | -30 to 30 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA shift of an 8 fC pulse 25 ns after 100 fC | trim code | 14.8 | 10.3 (ss_cold) .. 15.6 (ff_cold) | -30 to 30 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| TIA loop phase margin | 6 pF | 78.33 | 76.56 (ss_cold) .. 78.96 (ff_cold) | >= 55 | deg | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| TIA loop phase margin | 2 pF | 65.22 | 61.73 (ss_cold) .. 66.59 (ff_cold) | >= 55 | deg | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Bias current after a supply ramp (the lower of 100 ns and 100 us) | ramp from 0 V | 17.9 | 12.92 (ss_cold) .. 20.67 (ff_cold) | >= 5 | uA | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| gout - ref after a 10 mV supply step | 1 ns edge | 1.792 | 1.505 (ff_cold) .. 2.131 (ss_hot) | <= 3 | mV | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| ToA shift 5 ns after a 10 mV supply step | 8 fC | -0.27 | -0.27 (tt) .. 3.35 (ss_cold) | -10 to 10 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| False hits after a 50 mV supply step | no charge | 0 | 0 (tt) .. 0 (tt) | <= 0 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Noisy 5 and 8 fC pulses that fire twice | seeded noise sized from .noise | 0 | 0 (tt) .. 0 (tt) | <= 0 | pulses | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Hits on the noisy baseline | between 12 pulses | 0 | 0 (tt) .. 0 (tt) | <= 0 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Discriminator hysteresis | block alone | 2.413 | 2.28 (ff_cold) .. 2.594 (ss_hot) | 1.9 to 2.8 | mV | transistors: the block extracted | R |
| DAC integral non-linearity | 64 codes, block alone | 0.1492 | 0.1381 (ff_cold) .. 0.1783 (ss_hot) | <= 0.5 | LSB | transistors: the block extracted | R |
| figtoa2: supply power over two channels | one bias, two channels, idle after both searches | 5.79 | 4.102 (ss_cold) .. 7.2 (ff_cold) | <= 8 | mW | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: channel A's code less c0 + 15 of a DC search | both searches from one ramp | 0 | 0 (tt) .. 0 (tt) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: channel B's code less c0 + 15 of a DC search | both searches from one ramp | 0 | 0 (tt) .. 0 (tt) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: channel B's code less c0 + 15, 5 samples | tt, fixed seeds |  | -1 (tt sample 5) .. 1 (tt sample 1) | -1 to 1 | LSB | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: victim's ToA shift, 100 fC next door at the same time | 8 fC, trim codes | -1.2 | -1.5 (ss_cold) .. -1 (ff_cold) | -5 to 5 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: victim's ToA shift, 100 fC next door 1 ns before | 8 fC, trim codes | -0.6 | -1.8 (ss_cold) .. -0.4 (ff_cold) | -5 to 5 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: victim's ToA shift, 100 fC next door 25 ns before | 8 fC, trim codes | -0.1 | -0.1 (tt) .. 0 (ss_cold) | -5 to 5 | ps | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: quiet channel's hits, 100 fC next door | no charge in the victim | 0 | 0 (tt) .. 0 (tt) | <= 0 | hits | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| figtoa2: bias current after a supply ramp, both channels on it | ramp from 0 V | 17.9 | 12.92 (ss_cold) .. 20.67 (ff_cold) | >= 5 | uA | transistors: disc, DAC extracted; bias, TIA, gain schematic | R |
| Model ToA less the transistors', 6 to 20 fC | tt, trim code | 25.21 |  | <= 40 | ps | model (parameters from block simulations at the corner) | R |
| Model's effective threshold | tt, trim code | 2.837 |  | 2.5 to 3.5 | fC | model (parameters from block simulations at the corner) | R |
| Failed checks of the logic on the model's channel | worst-noise corner's set | 0 |  | <= 0 | failures | logic (RTL, Icarus) | R |
| Logic outputs unknown after reset | Icarus | 0 |  | <= 0 | outputs | logic (RTL, Icarus) | R |
| Searches off by more than a step, of 1000 at 9.6 mV rms | behavioural comparator | 5 |  | <= 10 | searches | logic (RTL, Icarus) | R |
| Logic: routed DRC violations | sky130hd, 40 MHz | 0 |  | <= 0 | violations | logic (OpenROAD flow, routed) | R |
| Logic: antenna violations | sky130hd | 0 |  | <= 0 | violations | logic (OpenROAD flow, routed) | R |
| Logic: setup slack, slow, 5 % derate | ss 100 C 1.60 V | 1.883 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |
| Logic: hold slack, slow, 5 % derate | ss 100 C 1.60 V | 0.2301 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |
| Logic: setup slack, fast, 5 % derate | ff -40 C 1.95 V | 2.308 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |
| Logic: hold slack, fast, 5 % derate | ff -40 C 1.95 V | 0.1417 |  | >= 0 | ns | logic (OpenROAD flow, routed) | R |

Run R: `make check` (the README's test command, with every configuration's
`signoff run`) on the working tree of commit 759177e, on an 8-core machine,
on 2026-12-21; every configuration SIGNOFF PASS. `taskset -c 0,1 bash
.ci/run` in a fresh clone of d6c5474 (the same cells and benches) with an
empty HOME gave the same values.csv in every configuration to the last
digit (README, Results).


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
to 20 fC is about 440 ps (burst bench: 2.043 and 1.600 ns); ToT rises monotonically with charge (row
tot_monotonic). The model leaves the AC coupling's 0.3 us high-pass out and
compresses the chain with one parameter, fitted on a 30 fC pulse: its ToT
is within 0.05 ns of the transistors' at 6 to 20 fC (model bench: 2.00
against 2.05 ns at 6 fC, 3.05 against 3.06 ns at 20 fC, tt) and short for
large charges (4.02 against 5.09 ns at 100 fC; 3.50 against 3.62 ns at
40 fC, the large bench's ToT): past 20 fC its ToT is an estimate.

### Jitter against charge and sensor capacitance

![Jitter against charge](ds_jitter_charge.png)
![Jitter against capacitance](ds_jitter_cdet.png)

`make datasheet-runs` on the working tree of commit 759177e (the jitter
bench with `--at q=... --at cdet=...`, `signoff sim signoff/figtoa.toml
jitter --corner tt`), tt, .noise estimate:

| charge (fC) | 3 | 4 | 5 | 6 | 8 | 12 | 20 |
|---|---|---|---|---|---|---|---|
| jitter at 3.4 pF (ps) | 59.9 | 35.2 | 28.3 | 24.6 | 20.5 | 16.5 | 13.3 |
| jitter at 6 pF (ps) | (not swept) | 79.8 | 44.5 | 35.1 | 27.4 | 21.2 | 16.4 |

| sensor capacitance (pF), 8 fC | 2 | 3.4 | 4.5 | 6 |
|---|---|---|---|---|
| jitter (ps) | 16.4 | 20.5 | 23.4 | 27.4 |

3 fC into 6 pF sits at the threshold (it did not fire in the release
before's run), so that sweep starts at 4 fC. The noise at the preamp's
output moves little with the capacitance (21.3 mV at 2 pF, 22.5 mV at
6 pF); the jitter rises through the slope (1.30 and 0.82 mV/ps).

### The DAC's transfer

![DAC transfer](ds_dac_transfer.png)

gout - ref on the baseline at each code (the model bench's chain deck,
transistors, DAC extracted) and the model's threshold in charge at each code
from ten below the trim code to 63, tt. Step 5.62 mV at the
discriminator's input, INL 0.07 LSB over the 64 codes in that deck (the
DAC's own block deck: row dac_inl, 0.15 LSB at tt); the model's threshold
rises by 0.18 fC a code below the trim code and 0.21 fC a code above it on
average, steeper towards 63 as the chain compresses (1.03 fC at code 29, 2.84
fC at the trim code 39, 7.96 fC at 63; the model bench's run at tt in run R).
Each code change kicks ref for about 1 ns before it settles (design review
G5, the DAC's block deck, extracted, tt): up by 26.6 mV (4.3 LSB) when 39
units turn off at once, down by at most 4 mV (0.64 LSB) when units turn on;
within 0.5 LSB of its final level in 14 to 32 ns (at most 43 ns at ss_hot),
inside the search's 100 ns hold of a trial code.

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
0.000, DAC step 0.039, the chain's gain 0.061, D (hysteresis,
the comparator's dynamic term and quantization) 0.067, staircase rounding
0.014; root sum of squares 0.100 against the samples' 0.095.

### Temperature and supply

![Against temperature](ds_temp.png)
![Against supply](ds_supply.png)

`make datasheet-runs` (the same run): the jitter, threshold and channel
benches at the tt process with `--at temp=-20,0,27,50,85` and `--at
vdd=1.71,1.8,1.89`:

| temperature (C) | -20 | 0 | 27 | 50 | 85 |
|---|---|---|---|---|---|
| jitter (ps) | 18.4 | 19.3 | 20.5 | 21.4 | 22.7 |
| threshold (fC) | 3.00 | 2.95 | 2.95 | 2.95 | 2.95 |
| power (mW) | 5.52 | 5.72 | 5.99 | 6.20 | 6.52 |

| supply (V) | 1.71 | 1.80 | 1.89 |
|---|---|---|---|
| jitter (ps) | 20.8 | 20.5 | 20.2 |
| threshold (fC) | 2.85 | 2.95 | 3.00 |
| power (mW) | 5.48 | 5.99 | 6.51 |

Power rises with temperature because the currents that follow the
constant-gm reference rise when hot; the TIA's split current, level shift
and replica follow Ir (VDD/5 over a res_high_po) instead, which is nearly
flat over temperature and rises with the supply (design review G6): from
-20 to 85 C the power now rises 18 % (31 % before).

### Power by block

![Power by block](ds_power_blocks.png)

One operating point at the trim code, tt (`make datasheet-runs`, the same
run: `signoff sim signoff/figtoa.toml power_blocks --corner tt`, benches/power_blocks.sp
and measure/power_blocks.py: each device terminal's current on vdd, summed by
block): bias 0.39, TIA 3.41, gain stage 1.18, DAC 0.29, discriminator 0.72
mW; 5.99 mW in all, the channel bench's power_mw within 0.01 %.

Over the four corners and the 16 crossings, which pair 85 C with 1.71 V and
-20 C with 1.89 V (`signoff sim signoff/scan/crossed16.toml power_blocks
--corner <the 20> -j 7`, the cells of 759177e): at most 7.54 mW, at fs, 85
C, 1.71 V, low-ohmic (bias 0.51, TIA 4.03, gain stage 1.76, DAC 0.30,
discriminator 0.94 mW), 7.51 mW at ff, 85 C, 1.71 V, low-ohmic, 7.44 mW at
ff_cold; at least 4.24 mW at ss_cold. The constant-gm currents (the
cascode's and the follower's in the TIA, the gain stage, the discriminator)
still rise about 1.5 times from tt to 85 C with low-ohmic resistors, where
the jitter (17.6 ps at x_fs_hot_rl) has room. At 85 C with 1.89 V, a corner
of the stated ranges that is not among the crossings run, the power is
higher: over 8 mW at ff with low-ohmic resistors.

### Area

![Area by block](ds_area.png)

Drawn (signoff's figtoa_disc.area_um2 and figtoa_dac.area_um2 from the analog
configurations, run R): discriminator 2,700 um2, DAC 12,585 um2. Not drawn yet, a
labelled estimate: k x (sum of m W L of the transistors + the resistors' body
areas) + the MIM capacitors' areas, with k = 4.5, the drawn blocks' own ratio
of drawn area (less MIM) to device area (4.0 for the DAC, 10.6 for the
discriminator: the whiskers): bias about 9,500 um2, TIA about 63,100 um2 (of
which 56,800 um2 of MIM, mostly its supply filter), gain stage about 15,900
um2. The logic: 488 standard cells, 3,617 um2 of cells at 49 % utilisation
(flow/run.sh, sky130hd; its report of run R). The channel then comes to about 107,000 um2 before
wiring and guard rings (`make datasheet-plots` on run R).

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
tt,ss_hot,ss_cold,ff_cold -j 4`, on the cells of 759177e; run R repeats its
figures at tt) gave (laid out by `python3 docs/datasheet_table.py --model
build/model_params`):

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| the chain's peak for 1 fC at gout - ref (mV) | 35.61 | 35.27 | 35.07 | 33.56 |
| peaking time from the pulse's start, transistors (ns) | 1.817 | 2.083 | 2.018 | 1.603 |
| peaking time, model (ns) | 1.816 | 2.086 | 2.02 | 1.6 |
| G (mV/uA) | 60.21 | 71.72 | 66.68 | 48.49 |
| TAU_A (ns) | 0.3364 | 0.4222 | 0.3907 | 0.2223 |
| TAU_B (ns) | 0.3364 | 0.4222 | 0.3907 | 0.3157 |
| T_D (ns) | 0.124 | 0.1521 | 0.173 | 0.09774 |
| V_C (mV) | 1387 | 1619 | 879 | 1498 |
| PEDESTAL (mV) | 134.1 | 128.9 | 126.2 | 139 |
| STEP (mV) | 5.618 | 5.387 | 5.277 | 5.849 |
| V_UP (mV) | 2.114 | 2.495 | 2.422 | 1.483 |
| V_DN (mV) | -0.4066 | -0.2752 | 0.0509 | -0.8084 |
| offset, (V_UP + V_DN) / 2 (mV) | 0.8539 | 1.11 | 1.237 | 0.3374 |
| hysteresis, V_UP - V_DN (mV) | 2.521 | 2.77 | 2.371 | 2.292 |
| T_ON (ns) | 0.7182 | 0.8277 | 1.019 | 0.5852 |
| K_ON (mV ns) | 1.9 | 2.913 | 1.5 | 1.3 |
| T_OFF (ns) | 1.171 | 1.442 | 1.578 | 0.9451 |
| NOISE_MV (mV rms) | 5.379 | 5.908 | 4.588 | 4.677 |
| toggle code, transistors (DC search) | 24 | 24 | 24 | 24 |
| toggle code, model | 24 | 24 | 24 | 24 |
| model's threshold at the trim code (fC) | 2.837 | 2.757 | 2.804 | 3.085 |
| model's jitter at 8 fC, 100 seeded pulses (ps) | 21.79 | 25.5 | 22.53 | 17.96 |
| ToA at 6 fC, transistors (ns) | 1.941 | 2.234 | 2.377 | 1.673 |
| ToA at 6 fC, model (ns) | 1.966 | 2.26 | 2.41 | 1.69 |
| ToA at 20 fC, transistors (ns) | 1.588 | 1.845 | 2.01 | 1.336 |
| ToA at 20 fC, model (ns) | 1.598 | 1.852 | 2.028 | 1.342 |
| toa_error_ps, largest over 6 to 20 fC (ps) | 25.21 | 25.95 | 32.5 | 17.31 |

The row model_agreement (at most 40 ps at tt) reads toa_error_ps. The model is
late by 17 to 33 ps at every corner, most at 6 fC (at tt 25.2 ps; 20.35 ps
before the TIA's changes of design review G4 and G6, which were not
analysed further for the model); the release before traced 9 to 13 ps of it
to the chain's leading edge (four equal-pole sections do not quite follow
the real edge at 10 to 45 % of its peak) and the rest to the
discriminator's delay as characterised on its own. Its threshold at tt, 2.84 fC, sits 0.11 fC below the transistors'
2.95 fC (the threshold bench's 0.05 fC staircase and the comparator's
behaviour at a few mV of overdrive). Its jitter at 8 fC from its own seeded
noise, 21.8 ps at tt over 100 pulses, follows the jitter bench's .noise
estimate at every corner (20.5, 25.2, 20.7 and 16.4 ps at tt, ss_hot, ss_cold
and ff_cold in run R).

model/params/ holds the four sets (generated, with their command in their
first lines); the logic's bench around the model reads the set with the
largest noise (ss_hot, 5.91 mV rms). The model bench prints how far a fresh
set has moved from the committed one (row model_params_current, at most 1 %).

## The logic

- Start-up: 128 clocks of settling (3.2 us at 40 MHz), then six trials and two
  confirmations of 21 clocks each: done about 7.4 us after reset.
- Start-up after a supply interruption: release rst_n, or pulse start (which
  restarts the same sequence as reset, rtl/figtoa_cal.sv; the benches
  release rst_n), no sooner than 40 us after vdd is back. While vdd is at
  0 V the gain stage's 3 pF coupling capacitor keeps its charge, and after
  vdd's return its gate comes back to its bias slowly; the 128 clocks of
  settling cover a start from a discharged chip only. At ss_cold, with the
  supply off for 1, 5 and 50 us (100 ns edges), rst_n released 10 us after
  the return gave err, code 63 and no hit for 8 fC after 1 and 5 us off,
  and code 17 after 50 us (the cold start's code is 39); 15 us gave code 39
  after 1 and 5 us and err after 50 us; 20 and 30 us gave code 39 after all
  three (and 25 us after 50 us off): runs of `signoff sim
  signoff/figtoa_outage.toml outage --corner ss_cold --at toff=1u,5u,50u
  --at trel=T`. 40 us is twice the least delay that held. The rows
  outage_code_shift, outage_err, outage_hits and outage_missed
  (signoff/figtoa_outage.toml) hold it at the four corners for 1, 5 and 50 us off: code 39 as the cold
  start's, no err, one hit for 8 fC (`signoff sim signoff/figtoa_outage.toml
  outage --corner tt,ss_hot,ss_cold,ff_cold --at toff=1u,5u,50u --at
  trel=40u`), as they did after 500 us off at ss_cold (`--corner ss_cold
  --at toff=500u --at trel=40u`) and after 5 and 50 us off at ss, -20 C,
  1.89 V, low-ohmic (`signoff sim signoff/scan/crossed16.toml outage
  --corner x_ss_cold_rl --at toff=5u,50u --at trel=40u`). With rst_n
  released 100 ns after the return from 50 us off, the search ends with err
  and code 63 at tt and on code 16 at ss_cold (the printed rows
  outage_prompt_*).
- Self-checking bench on the model's channel (tb/figtoa_logic_tb.sv, `make
  logic-bench`): toggle codes 1, 2, 24, 47, 48 at three baseline positions,
  out of range (0, 49, 63, every code firing), recalibration with start after
  the baseline moved ten codes, n3 changed once done (and out of range), the
  override, the channel's own threshold after trim (1.8 fC silent, 4.2 fC one
  hit), and 50 searches with the worst corner's noise: 0 failures; 0 of the 50 noisy searches off by more than a step, at 5.91 mV rms (ss_hot's set).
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

## Two channels on one bias: figtoa2

cells/figtoa2.spice holds one figtoa_bias, two figtoa_channel (A and B) and
95 pF of MOS decoupling (nfet_01v8 gates on vdd, 12,000 um2 of gate) from a
floor plan that its header states: each channel a block of about 320 x 300
um, its sensor pad on the top edge and hit and d5..d0 on the bottom edge,
the two at a pitch of 420 um with a 100 um column between them for the bias
(at the bottom edge, equally far from both) and the decoupling; each bias
line a 60 um trunk and a 440 um branch into each channel (94 fF a line).
Area: 222,000 um2 in the outline, 111,000 um2 a channel (the blocks'
estimates and drawn areas: 108,100 um2 a channel with the bias and the
decoupling shared). Every bench feeds vdd through 0.5 Ohm and 1 nH (a bond
wire); vss is ideal.

From run R (signoff/figtoa2.toml; transistors: discriminator and DAC
extracted, bias, TIA and gain stage schematic; `python3
docs/diagnostics_table.py --figtoa2`):

| corner | codes A / B (DC search's c0 + 15) | power per channel (mW) | ToA shift, 100 fC next door at once / 1 ns / 25 ns before (ps) | quiet channel's gout - ref, 100 / 20 fC next door (mV; fC) | other channel's ref while a code steps (mV; LSB) | vdd at the pins (mV) |
|---|---|---|---|---|---|---|
| tt | 39 / 39 (39 / 39) | 5.79 | -1.2 / -0.6 / -0.1 | -0.15 / 0.15; -0.005 / 0.004 | 1.36; 0.24 | 0.79 |
| ss_hot | 39 / 39 (39 / 39) | 4.85 | -1.3 / -0.7 / -0.1 | -0.18 / -0.18; -0.006 / -0.005 | 1.21; 0.22 | 0.74 |
| ss_cold | 39 / 39 (39 / 39) | 4.10 | -1.5 / -1.8 / 0.0 | -0.13 / -0.13; -0.004 / -0.004 | 1.23; 0.23 | 0.68 |
| ff_cold | 39 / 39 (39 / 39) | 7.20 | -1.0 / -0.4 / -0.1 | -0.14 / 0.14; -0.004 / 0.004 | 1.49; 0.25 | -0.87 |

- Both channels' searches, run at once from one supply ramp by one d_cosim
  instance of both logics, end without err at every corner, on c0 + 15 of a
  DC search of the same cell (code error 0 at the four corners; -1 to +1 in
  5 mismatch samples at tt, each channel drawn independently); each channel
  then fires once for 8 fC.
- Power per channel (the whole cell over two, idle after the searches): 5.79
  mW at tt, 4.10 to 7.20 mW over the corners.
- Crosstalk at the trim codes: 100 fC or 20 fC in one channel fires no hit in
  the other, whose gout - ref moves at most 0.18 mV (0.006 fC); an 8 fC
  pulse with 100 fC next door at the same time, 1 ns before and 25 ns before
  comes at most 1.8 ps early (ss_cold, 1 ns before); roles swapped at tt:
  1.2 ps. While one channel's code steps as its search steps it, the other's
  ref moves 1.2 to 1.5 mV (0.22 to 0.25 of its step) for about a
  nanosecond, with no hit (design review G5).
- The shared bias starts from supply ramps of 100 ns and 100 us with both
  channels on it: 12.9 uA at ss_cold, the least (startup2).

## Not characterised

- The bias, TIA and gain stage are not drawn: their figures are from
  schematics with estimated parasitics, their areas estimates.
- The model leaves out the AC coupling's high-pass (trains of pulses) and the
  parallel noise; its large-charge ToT is an extrapolation of one compression
  parameter.
- Jitter is a .noise estimate; no transient noise analysis exists in ngspice.
- figtoa2: the substrate and the ground's bond wire are not modelled (vss is
  the benches' ideal ground), the capacitance-only view has no coupling
  between the channels' wires, and the cell is symmetric, so the swapped
  roles give the same figures; its bias lines' loads and its area come from
  the stated floor plan, not from a drawing.
