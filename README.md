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
| bias | cells/bias.spice `figtoa_bias` | beta multiplier (K = 4, res_high_po, 8/2 and 32/4 core) with its own vbn output diode and a start-up that acts only while the loop is off: Iref = 18.5 uA at tt; and vbr, a current VDD/5 over Rx (res_high_po, as R_D) forced by a folded-cascode OTA (low-Vt PMOS pair, its tail in saturation at every corner), for the DAC and the TIA's larger currents, so that the threshold's step follows neither the resistor corner nor the temperature |
| TIA | cells/tia.spice `figtoa_tia` | shunt-feedback TIA (Rf 10.7 kOhm with 14 fF across it): 400/0.15 low-Vt input at 1.5 mA, NMOS cascode with split current from PMOS sources on a filtered rail (125 Ohm, 70 pF), the split current (1.1 mA) on vbr and the cascode's on vbn, R_L (2.86 kOhm) to a quiet node (29 pF), diode level shift, low-Vt follower 80/0.25; estimated junctions of its isolated p-wells (45 fF on out, 13 fF on o1) and the bottom plate of Cls (17 fF on o1) |
| gain | cells/gain.spice `figtoa_gain` | AC-coupled (3 pF MIM, its bottom plate on the TIA's output) degenerated cascode common source, gain about 5.7; gate biased from an Iref-tracking node (a 1/4 copy of the input device at 80 uA, from four copies of vbn) through a bootstrapped weak-inversion element whose current saturates (large charges), with a restorer for start-up; identical replica drives `ref` (1 pF to vdd); estimated p-well junctions (12 fF each on g, gr and the tap, their deep n-well on a filtered vdd) |
| DAC | cells/dac.spice `figtoa_dac` (written by cells/gen/dac.py) | 63 PMOS unit sources steered into `ref`, 24-unit NMOS pedestal, units on vbr; step about 5.7 mV at the discriminator input (0.16 fC). Drawn (layout/figtoa_layout.py) |
| disc | cells/disc.spice `figtoa_disc` | resistively loaded low-Vt NMOS preamp (200/0.5 tail on its own diode), second stage, push-pull comparator with hysteresis of 0.3 to 0.5 of a step, inverters to `hit`. Drawn (layout/figtoa_layout.py) |
| channel, top | cells/channel.spice, cells/figtoa.spice | the blocks with estimated wire loads between them; bias + one channel: the IP that the specification's rows judge |
| two channels | cells/figtoa2.spice `figtoa2` | one bias and two channels side by side from a stated floor plan, the bias lines' wire loads, 95 pF of MOS decoupling; beyond the specification (signoff/figtoa2.toml) |
| logic | rtl/figtoa_cal.sv (rtl/figtoa_cal2_cosim.sv: both channels of figtoa2 in one d_cosim image) | settle 128 clocks, MSB-first search (each trial from code 0, majority of 15 samples), confirmation at max(c0 - 3, 0) and c0 + 2, result c0 + n3 (n3 an input, 15 at the IP's top; once done the code follows n3), err, override, start to search again. Through the stock OpenROAD flow by flow/run.sh |
| model | model/figtoa_model.sv | real-number SystemVerilog model of the channel (charge in, hit out), its parameters fitted to block simulations at each corner by model/bench.py |

The datasheet is docs/datasheet.md: pins, default conditions, every figure
with its corner, view and run, the main curves, the model, the logic, area and
power by block, and the two-channel cell figtoa2.

## Results

Every row of the locked limits and the project's own rows, from one run of
`taskset -c 0,1 bash .ci/run` (which calls `make check`, the README's test
command: the venv, the logic, the tests, the layouts and their extraction,
then `signoff run` on each configuration in signoff/, one after another) in
a fresh clone of commit 07023a0 with an empty HOME (`env -i` with only PATH,
PDK_ROOT and FLOW_HOME), on 2026-12-22, on two cores of an 8-core machine:
exit 0, wall time 54 min 44 s. Every configuration ends SIGNOFF PASS;
nothing is pending; the five planted faults are caught (figtoa.toml 2 of 2,
figtoa2.toml 1 of 1, figtoa_disc.toml 2 of 2). Its simulations took 6,107
single-thread seconds (.ci/sim_seconds.py, from each run's files; the
command benches by their wall time): figtoa.toml 2,479 (mismatch 859, model
334, logic 219), figtoa2.toml 1,677 (search2 983, crosstalk 612, startup2
82), figtoa_crossings.toml 178, figtoa_dac.toml 219, figtoa_disc.toml 469,
figtoa_outage.toml 1,085. The spec checks took 1,116 s of the wall time for
figtoa.toml, 665 s for figtoa2.toml and 560 s for figtoa_outage.toml; the
faults of figtoa.toml and figtoa2.toml 180 s and 193 s. Every table below
is that run's (docs/results_table.py on its build/signoff), and every row
of the configurations other than figtoa_outage.toml reads as in the earlier
CI run of d6c5474 (the same cells and benches). `make check` on the working
tree of 759177e (the same cells), on an 8-core machine, is the datasheet's
run R.

The discriminator and the DAC are simulated from Magic's extraction of
their drawn layouts (capacitance only; dummy transistors dropped and
identical parallel fingers folded, see Layout below) in every bench of
figtoa.toml, figtoa2.toml and figtoa_crossings.toml: the row `jitter` reads
the extracted discriminator. The bias, the TIA and the gain stage are
schematics: SKY130 transistors with kit resistors and capacitors, junction
areas, estimated wire loads, and estimated MIM bottom plates and isolated
p-well junctions on their signal nodes (design review E2); signoff's report
notes them as "simulated from the SPICE netlist, with no layout extracted",
and its values.csv marks the figures' netlist "schematic" for that reason.
The rows model_agreement and model_threshold are the real-number model's
(its parameters fitted to block simulations at tt in the same run); the
logic and flow rows are the RTL's in Icarus and the routed netlist's. The
tables are laid out by `python3 docs/results_table.py CONFIG` from that
run's reports; the figures and their words are signoff's. docs/datasheet.md
gives the same figures as a characterisation datasheet, with its curves.

### signoff/figtoa.toml: the specification's corners and 20 mismatch samples

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| function_typical | >= 1 and <= 1 hits | tt | 1 hits (at least 1, at most 1) at tt | met |
| function | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| power | <= 8 mW | tt | 5.98731 mW (at most 8) at tt | met |
| jitter | <= 40 ps | tt, ss_hot, ss_cold, ff_cold | 25.2246 ps (at most 40) at ss_hot; 4 values from 16.376 to 25.225 | met |
| jitter_stretch | <= 25 ps | tt | 20.4521 ps (at most 25) at tt | stretch, met |
| toggle | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| threshold | >= 1.8 and <= 4.2 fC | tt, ss_hot, ss_cold, ff_cold | 3.2 fC (at least 1.8, at most 4.2) at ff_cold; 4 values from 2.85 to 3.2 | met |
| threshold_typical | >= 2.5 and <= 3.5 fC | tt | 2.95 fC (at least 2.5, at most 3.5) at tt | met |
| threshold_mismatch | >= 2.5 and <= 3.5 fC | tt, 20 mismatch samples | 3.25 fC (at least 2.5, at most 3.5) at tt sample 2; 20 values from 2.95 to 3.25 | met |
| threshold_sigma_untrimmed | <= 0.3 fC | tt, 20 mismatch samples | 0.1777047 fC (at most 0.3) at tt, sigma of 20 samples | stretch, met |
| fires | >= 4 and <= 4 hits | tt, ss_hot, ss_cold, ff_cold | 4 hits (at least 4, at most 4) at tt; 4 values from 4 to 4 | met |
| tot_monotonic | >= 0.01 ns | tt, ss_hot, ss_cold, ff_cold | 0.311385 ns (at least 0.01) at tt; 4 values from 0.31139 to 0.38599 | met |
| pair | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 4.6 ps (at least -30, at most 30) at ss_hot; 4 values from 3.2 to 4.6 | met |
| phase_margin | >= 55 deg | tt, ss_hot, ss_cold, ff_cold | 76.5572 deg (at least 55) at ss_cold; 4 values from 76.557 to 78.963 | met |
| startup | >= 5 uA | tt, ss_hot, ss_cold, ff_cold | 12.9231 uA (at least 5) at ss_cold; 4 values from 12.923 to 20.669 | met |
| model_agreement | <= 40 ps | tt | 25.21 ps (at most 40) at tt | met |
| logic_bench | <= 0 failures | tt | 0 failures (at most 0) at tt | met |
| logic_reset | <= 0 outputs | tt | 0 outputs (at most 0) at tt | met |
| flow_route | <= 0 violations | tt | 0 violations (at most 0) at tt | met |
| flow_antenna | <= 0 violations | tt | 0 violations (at most 0) at tt | met |
| setup_slow | >= 0 ns | tt | 1.8832 ns (at least 0) at tt | met |
| hold_slow | >= 0 ns | tt | 0.2301 ns (at least 0) at tt | met |
| setup_fast | >= 0 ns | tt | 2.3078 ns (at least 0) at tt | met |
| hold_fast | >= 0 ns | tt | 0.1417 ns (at least 0) at tt | met |
| search_noise | <= 10 searches | tt | 5 searches (at most 10) at tt | met |
| threshold_margin | >= 2.3 and <= 3.7 fC | tt, ss_hot, ss_cold, ff_cold | 3.2 fC (at least 2.3, at most 3.7) at ff_cold; 4 values from 2.85 to 3.2 | met |
| noise_double_fire | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_missed | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt; 4 values from 0 to 0 | met |
| noise_baseline_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| large_charge | >= -30 and <= 30 ps | tt, ss_hot, ss_cold, ff_cold | 15.6 ps (at least -30, at most 30) at ff_cold; 4 values from 10.3 to 15.6 | met |
| supply_peak | <= 3 mV | tt, ss_hot, ss_cold, ff_cold | 2.13084 mV (at most 3) at ss_hot; 4 values from 1.5051 to 2.1308 | met |
| supply_toa | >= -10 and <= 10 ps | tt, ss_hot, ss_cold, ff_cold | 3.35 ps (at least -10, at most 10) at ss_cold; 4 values from -0.27 to 3.35 | met |
| supply_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| toggle_mismatch | >= -1 and <= 1 LSB | tt, 20 mismatch samples | 0 LSB (at least -1, at most 1) at tt sample 1; 20 values from 0 to 0 | met |
| threshold_mismatch_margin | >= 2.7 and <= 3.3 fC | tt, 20 mismatch samples | 3.25 fC (at least 2.7, at most 3.3) at tt sample 2; 20 values from 2.95 to 3.25 | met |
| phase_margin_2p | >= 55 deg | tt, ss_hot, ss_cold, ff_cold | 61.7267 deg (at least 55) at ss_cold; 4 values from 61.727 to 66.587 | met |
| model_threshold | >= 2.5 and <= 3.5 fC | tt | 2.8375 fC (at least 2.5, at most 3.5) at tt | met |
| model_params_current | <= 1 % | tt | 0.000345638 % (at most 1) at tt | met |

Verdict of that run: PASS.

In the same run, the model bench at tt: the model's ToA against the
transistors' at 6, 8, 10, 12, 15 and 20 fC, 1.966 / 1.941, 1.850 / 1.831,
1.774 / 1.759, 1.720 / 1.707, 1.662 / 1.651 and 1.598 / 1.588 ns (the model
10 to 25 ps late); its parameters and their figures at the four corners are
in the datasheet (the model, `make model-params`). The planted faults:
gain_coupling_cap moved model_threshold to 4.84 fC (row failed, caught),
logic_c0_register gave logic_bench 19 failures (caught).

### signoff/figtoa2.toml: two channels on one bias

figtoa2 (cells/figtoa2.spice) is one figtoa_bias and two figtoa_channel, A
and B, with the bias lines' estimated wire loads and 95 pF of MOS
decoupling from vdd to vss. Its floor plan, stated in the cell's header: each
channel a block of about 320 x 300 um (the blocks' areas below) with its
sensor pad on the top edge and hit and d5..d0 on the bottom edge, the two
side by side at a pitch of 420 um; between them a 100 um column that holds
the bias (about 90 x 90 um, at the bottom edge, equally far from both) and
the decoupling (an estimated 18,000 um2 with its contacts and taps; not drawn); each bias line a 60 um trunk and a
440 um branch into each channel, 94 fF a line at 0.1 fF/um. Area: 222,000
um2 in the floor plan's outline, 111,000 um2 a channel (the blocks
themselves: two channels of 94,300 um2, the bias 9,500 and the decoupling
about 18,000, so 108,100 um2 a channel; the TIA, gain stage and bias are
estimates, docs/datasheet.md, Area). Every bench of figtoa2 feeds vdd
through a package model of 0.5 Ohm and 1 nH (a bond wire); vss is the
benches' ground.

- **search2** (benches/search2/bench.py, a command bench): both channels'
  calibration logic in one d_cosim instance (rtl/figtoa_cal2_cosim.sv: one
  input and one output vector) runs both searches at once from one supply
  ramp, then 8 fC into each channel; a second deck of the same cell finds
  each channel's toggle code by a DC search (benches/lib/settled2.inc), and
  the logic's code is compared with c0 + 15. The two decks put the cell
  first, so that the kit's mismatch draws are the same cell's; their idle
  values agree to 0.015 mV (the bench stops above 1 mV).
- **crosstalk** (benches/crosstalk.sp): both channels settled at their trim
  codes; 100 fC and 20 fC into the aggressor (A) with the victim (B) quiet;
  8 fC into the victim alone and with 100 fC into A at the same time, 1 ns
  and 25 ns before; A's code stepped as its search steps it; the roles
  swapped at tt (swap = 1).
- **startup2** (benches/startup2.sp): the shared bias from supply ramps of
  100 ns and 100 us with both channels and the decoupling on it.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| search2_errs | <= 0 searches | tt, ss_hot, ss_cold, ff_cold | 0 searches (at most 0) at tt; 4 values from 0 to 0 | met |
| search2_code_a | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| search2_code_b | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt; 4 values from 0 to 0 | met |
| search2_fires_a | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| search2_fires_b | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt; 4 values from 1 to 1 | met |
| power_per_channel | <= 8 mW | tt, ss_hot, ss_cold, ff_cold | 7.1999 mW (at most 8) at ff_cold; 4 values from 4.1018 to 7.1999 | met |
| search2_errs_mismatch | <= 0 searches | tt, 5 mismatch samples | 0 searches (at most 0) at tt sample 1; 5 values from 0 to 0 | met |
| search2_code_a_mismatch | >= -1 and <= 1 LSB | tt, 5 mismatch samples | 0 LSB (at least -1, at most 1) at tt sample 1; 5 values from 0 to 0 | met |
| search2_code_b_mismatch | >= -1 and <= 1 LSB | tt, 5 mismatch samples | 1 LSB (at least -1, at most 1) at tt sample 1; 5 values from -1 to 1 | met |
| search2_fires_a_mismatch | >= 1 and <= 1 hits | tt, 5 mismatch samples | 1 hits (at least 1, at most 1) at tt sample 1; 5 values from 1 to 1 | met |
| search2_fires_b_mismatch | >= 1 and <= 1 hits | tt, 5 mismatch samples | 1 hits (at least 1, at most 1) at tt sample 1; 5 values from 1 to 1 | met |
| xtalk_quiet_100fc | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| xtalk_quiet_20fc | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| xtalk_toa_same | >= -5 and <= 5 ps | tt, ss_hot, ss_cold, ff_cold | -1.5 ps (at least -5, at most 5) at ss_cold; 4 values from -1.5 to -1 | met |
| xtalk_toa_1ns | >= -5 and <= 5 ps | tt, ss_hot, ss_cold, ff_cold | -1.8 ps (at least -5, at most 5) at ss_cold; 4 values from -1.8 to -0.4 | met |
| xtalk_toa_25ns | >= -5 and <= 5 ps | tt, ss_hot, ss_cold, ff_cold | -0.1 ps (at least -5, at most 5) at tt; 4 values from -0.1 to 0 | met |
| xtalk_search_hits | <= 0 hits | tt, ss_hot, ss_cold, ff_cold | 0 hits (at most 0) at tt; 4 values from 0 to 0 | met |
| xtalk_swap_toa_worst | >= -5 and <= 5 ps | tt | -1.2 ps (at least -5, at most 5) at tt swap=1 | met |
| xtalk_swap_quiet_100fc | <= 0 hits | tt | 0 hits (at most 0) at tt swap=1 | met |
| startup2 | >= 5 uA | tt, ss_hot, ss_cold, ff_cold | 12.9233 uA (at least 5) at ss_cold; 4 values from 12.923 to 20.67 | met |

Verdict of that run: PASS.

The benches' own lines at the four corners (`python3
docs/diagnostics_table.py --figtoa2`; quiet channel: the largest change of
its gout - ref from its baseline while the other takes the charge, in mV
and, over its chain's gain at 8 fC, in fC; the other channel's ref: its
largest change while one channel's code goes from its trim code to 0, 32, 0
and 48, with 1 ns edges through 1 kOhm; vdd at the pins: the largest change
after the bond wire in the charge cases):

| corner | codes A / B (DC search's c0 + 15) | power per channel (mW) | ToA shift, 100 fC next door at once / 1 ns / 25 ns before (ps) | quiet channel's gout - ref, 100 / 20 fC next door (mV; fC) | other channel's ref while a code steps (mV; LSB) | vdd at the pins (mV) |
|---|---|---|---|---|---|---|
| tt | 39 / 39 (39 / 39) | 5.79 | -1.2 / -0.6 / -0.1 | -0.15 / 0.15; -0.005 / 0.004 | 1.36; 0.24 | 0.79 |
| ss_hot | 39 / 39 (39 / 39) | 4.85 | -1.3 / -0.7 / -0.1 | -0.18 / -0.18; -0.006 / -0.005 | 1.21; 0.22 | 0.74 |
| ss_cold | 39 / 39 (39 / 39) | 4.10 | -1.5 / -1.8 / 0.0 | -0.13 / -0.13; -0.004 / -0.004 | 1.23; 0.23 | 0.68 |
| ff_cold | 39 / 39 (39 / 39) | 7.20 | -1.0 / -0.4 / -0.1 | -0.14 / 0.14; -0.004 / 0.004 | 1.49; 0.25 | -0.87 |

The five mismatch samples at tt (each channel's devices drawn
independently) end on c0 + 15 of their own DC search within one code
(channel B one code off in two of them, -1 and +1; the logic's decision
carries the comparator's hysteresis, about half a step, which a DC balance
point does not). The swap at tt gives the same figures as the default
roles: the cell is symmetric, so the case shows the bench's role wiring.
Without the decoupling (the cell's first cut, tt) one channel's hit edge
moved the other's gout - ref by 3.1 mV and a search's code steps moved the
other's ref by 4.7 mV (0.84 of a step); docs/failures.md has the runs.
Per-channel power is at most 7.20 mW (ff_cold), under figtoa's own 7.44 mW
there since the bias is shared. The planted fault figtoa2_bus_reversed
(channel B's code bus wired in the reverse order) is caught by row
search2_errs: one search ends with err at each of the four corners.

### signoff/figtoa_crossings.toml: the worst crossed corners

The specification's ranges allow corners beyond the locked four; a scan of
every bench at 16 crossings (`signoff/scan/crossed16.toml`, run by hand,
see docs/review.md) found the worst of the rows that guard a fix at fs,
85 C, 1.71 V with low-ohmic resistors and capacitors (x_fs_hot_rl); the
first review's two extremes of the threshold, rerun on the drawn view
(`signoff sim signoff/scan/crossed16.toml threshold --corner
x_fs_hot_rh,x_sf_cold_rl,x_fs_hot_rl -j 3`, on the cells of 759177e), gave
2.90 fC at fs, 85 C, high-ohmic and 3.20 fC at sf, -20 C, 1.89 V, low-ohmic:
the worse, x_sf_cold_rl, is held beside x_fs_hot_rl for the threshold and
toggle rows (design review G4). This configuration holds those rows there,
on the drawn discriminator and DAC, with the supply power at the highest of
the 16 crossings (G6), which pair 85 C with 1.71 V and -20 C with 1.89 V:
the whole IP's power from one operating point at
the trim code at all 20 corners (`signoff sim signoff/scan/crossed16.toml
power_blocks --corner <the 4 locked and the 16 crossed corners> -j 7`, on
the cells of 759177e) is at most 7.54 mW, at x_fs_hot_rl (TIA 4.03, gain
stage 1.76, discriminator 0.94, bias 0.51, DAC 0.30 mW), then 7.51 mW at
x_ff_hot_rl and 7.44 mW at ff_cold; it was 8.29 mW at x_fs_hot_rl before the
TIA's split current moved to vbr. At 85 C with 1.89 V, a corner of the
stated ranges that is not among the crossings run, the power is higher:
over 8 mW at ff with low-ohmic resistors.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| threshold_crossed | >= 2.3 and <= 3.7 fC | x_fs_hot_rl, x_sf_cold_rl | 3.2 fC (at least 2.3, at most 3.7) at x_fs_hot_rl; 2 values from 3.2 to 3.2 | met |
| toggle_crossed | >= -1 and <= 1 LSB | x_fs_hot_rl, x_sf_cold_rl | 0 LSB (at least -1, at most 1) at x_fs_hot_rl; 2 values from 0 to 0 | met |
| large_charge_crossed | >= -30 and <= 30 ps | x_fs_hot_rl | 29 ps (at least -30, at most 30) at x_fs_hot_rl | met |
| supply_peak_crossed | <= 3 mV | x_fs_hot_rl | 2.30538 mV (at most 3) at x_fs_hot_rl | met |
| supply_toa_crossed | >= -10 and <= 10 ps | x_fs_hot_rl | -3.6 ps (at least -10, at most 10) at x_fs_hot_rl | met |
| supply_hits_crossed | <= 0 hits | x_fs_hot_rl | 0 hits (at most 0) at x_fs_hot_rl | met |
| jitter_crossed | <= 40 ps | x_fs_hot_rl | 17.6306 ps (at most 40) at x_fs_hot_rl | met |
| power_crossed | <= 8 mW | x_fs_hot_rl | 7.54618 mW (at most 8) at x_fs_hot_rl | met |

Verdict of that run: PASS.

### signoff/figtoa_outage.toml: a restart after a supply interruption

The IP starts cold and is searched, then vdd falls to 0 V in 100 ns, stays
off for toff and returns in 100 ns; rst_n, low from the fall, is released
trel after vdd is back, and the search runs again, with an 8 fC pulse 8 us
after the release (benches/outage.sp; the code bits through kit buffers on
the IP's supply, hit into a kit buffer). The rows hold the datasheet's delay,
40 us from vdd's return to rst_n's release, after 1, 5 and 50 us off at the
four corners; the stretch rows outage_prompt_* print the start that the
datasheet does not allow, 100 ns after the return from 50 us off, at tt and
ss_cold (datasheet, The logic).

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| outage_code_shift | >= -1 and <= 1 LSB | tt, ss_hot, ss_cold, ff_cold | 0 LSB (at least -1, at most 1) at tt toff=1u trel=40u; 12 values from 0 to 0 | met |
| outage_err | <= 0 searches | tt, ss_hot, ss_cold, ff_cold | 0 searches (at most 0) at tt toff=1u trel=40u; 12 values from 0 to 0 | met |
| outage_hits | >= 1 and <= 1 hits | tt, ss_hot, ss_cold, ff_cold | 1 hits (at least 1, at most 1) at tt toff=1u trel=40u; 12 values from 1 to 1 | met |
| outage_missed | <= 0 pulses | tt, ss_hot, ss_cold, ff_cold | 0 pulses (at most 0) at tt toff=1u trel=40u; 12 values from 0 to 0 | met |
| outage_prompt_code_shift | >= -1 and <= 1 LSB | tt, ss_cold | 24 LSB (at least -1, at most 1) at tt toff=50u trel=100n; 2 values from -23 to 24, 2 outside | stretch, missed (gates nothing) |
| outage_prompt_err | <= 0 searches | tt, ss_cold | 1 searches (at most 0) at tt toff=50u trel=100n; 2 values from 0 to 1, 1 outside | stretch, missed (gates nothing) |
| outage_prompt_hits | >= 1 and <= 1 hits | tt, ss_cold | 1 hits (at least 1, at most 1) at tt toff=50u trel=100n; 2 values from 1 to 1 | stretch, met |

Verdict of that run: PASS.

### signoff/figtoa_disc.toml and signoff/figtoa_dac.toml: the drawn blocks alone

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass
on both; each block deck simulates the extraction at tt, ss_hot and ff_cold.
Areas (signoff's figure CELL.area_um2): figtoa_disc 2700 um2,
figtoa_dac 12585 um2. The planted faults of figtoa_disc.toml
(review table F1, F2) are both caught (faults 2 of 2). The block decks also
print the DAC's switching spike and settling for the search's code steps
and the kick on the discriminator's inn (design review G5, docs/review.md):
26.6 mV (4.3 LSB) when 39 units turn off at once at tt, ref within 0.5 LSB
in at most 32 ns at tt (43 ns at ss_hot); the kick 0.65 mV, 0.44 mV of
dynamic threshold.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| dac_inl | <= 0.5 LSB | tt, ss_hot, ff_cold | 0.178283 LSB (at most 0.5) at ss_hot; 3 values from 0.13809 to 0.17828 | met |

Verdict of that run: PASS.

| row | limit | corners | figure (signoff's words: worst, where) | status |
|---|---|---|---|---|
| disc_hysteresis | >= 1.9 and <= 2.8 mV | tt, ss_hot, ff_cold | 2.59416 mV (at least 1.9, at most 2.8) at ss_hot; 3 values from 2.2799 to 2.5942 | met |

Verdict of that run: PASS.

### Diagnostic figures of the same run

The benches' own lines, laid out by `python3 docs/diagnostics_table.py`
from the run's folders (drawn discriminator and DAC; Iref and Ir apart,
each the lesser of the start-up bench's two ramps, design review G4):

| corner | ToA / ToT at 8 fC (ns) | trim code | gain (mV/fC) | threshold (fC) | noise at disc input (mV rms) | jitter (ps) | 100 fC then 8 fC (ps) | pair undershoot (mV) | phase margin 6 / 3.4 / 2 pF (deg) | Iref / Ir (uA) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.841 / 2.360 | 39 | 34.5 | 2.95 | 5.38 | 20.5 | 14.8 | 1.09 | 78.3 / 72.3 / 65.2 | 18.5 / 17.9 | 5.99 |
| ss_hot | 2.131 / 2.896 | 39 | 34.4 | 2.85 | 5.90 | 25.2 | 15.0 | 1.05 | 78.7 / 72.7 / 65.6 | 17.5 / 14.6 | 5.02 |
| ss_cold | 2.309 / 2.552 | 39 | 33.3 | 2.95 | 4.58 | 20.7 | 10.3 | 0.75 | 76.6 / 69.6 / 61.7 | 12.9 / 15.2 | 4.24 |
| ff_cold | 1.571 / 1.968 | 39 | 32.8 | 3.20 | 4.69 | 16.4 | 15.6 | 1.16 | 79.0 / 73.3 / 66.6 | 20.7 / 22.3 | 7.44 |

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
| 1 | 39 | 24 | +0 | 5.566 | 34.16 | 6.507 | 5.250 | 17.1 | 3.05 | 3.10 | step -0.038 |
| 2 | 39 | 24 | +0 | 5.619 | 33.12 | 6.453 | 5.132 | 19.7 | 3.25 | 3.30 | gain +0.121 |
| 3 | 38 | 23 | +0 | 5.631 | 34.55 | 6.595 | 5.239 | 15.5 | 3.00 | 3.20 | D (with quantization) -0.029 |
| 4 | 39 | 24 | +0 | 5.553 | 34.75 | 6.547 | 5.308 | 17.3 | 3.00 | 3.00 | step -0.043 |
| 5 | 41 | 26 | +0 | 5.787 | 34.76 | 6.544 | 5.311 | 15.4 | 3.05 | 2.70 | step +0.061 |
| 6 | 40 | 25 | +0 | 5.674 | 34.44 | 6.544 | 5.263 | 12.8 | 2.95 | 2.80 | D (with quantization) -0.108 |
| 7 | 39 | 24 | +0 | 5.741 | 34.64 | 6.556 | 5.284 | 19.3 | 3.15 | 3.20 | D (with quantization) +0.080 |
| 8 | 40 | 25 | +0 | 5.642 | 33.55 | 6.489 | 5.170 | 14.0 | 3.05 | 2.90 | gain +0.081 |
| 9 | 39 | 24 | +0 | 5.549 | 34.52 | 6.456 | 5.347 | 16.7 | 3.00 | 3.00 | step -0.045 |
| 10 | 41 | 26 | +0 | 5.756 | 33.80 | 6.484 | 5.214 | 18.1 | 3.20 | 2.80 | gain +0.058 |
| 11 | 39 | 24 | +0 | 5.775 | 34.03 | 6.556 | 5.190 | 15.1 | 3.10 | 3.10 | step +0.057 |
| 12 | 39 | 24 | +0 | 5.466 | 34.12 | 6.436 | 5.302 | 15.1 | 2.95 | 3.00 | step -0.084 |
| 13 | 41 | 26 | +0 | 5.626 | 34.61 | 6.500 | 5.324 | 15.8 | 3.00 | 2.70 | D (with quantization) -0.022 |
| 14 | 40 | 25 | +0 | 5.613 | 34.23 | 6.515 | 5.255 | 13.1 | 2.95 | 2.80 | D (with quantization) -0.099 |
| 15 | 39 | 24 | +0 | 5.617 | 35.35 | 6.509 | 5.431 | 18.1 | 3.00 | 3.00 | gain -0.077 |
| 16 | 39 | 24 | +0 | 5.621 | 33.65 | 6.485 | 5.189 | 18.0 | 3.15 | 3.20 | gain +0.072 |
| 17 | 39 | 24 | +0 | 5.760 | 34.57 | 6.525 | 5.298 | 20.5 | 3.20 | 3.20 | D (with quantization) +0.115 |
| 18 | 38 | 23 | +0 | 5.709 | 35.13 | 6.538 | 5.373 | 14.2 | 2.95 | 3.10 | D (with quantization) -0.065 |
| 19 | 40 | 25 | +0 | 5.707 | 34.61 | 6.540 | 5.292 | 14.5 | 3.00 | 2.90 | D (with quantization) -0.058 |
| 20 | 39 | 24 | +0 | 5.589 | 36.40 | 6.565 | 5.544 | 19.8 | 2.95 | 3.00 | gain -0.162 |

```
20 samples: threshold 2.95 to 3.25 fC, mean 3.048, sigma 0.095 fC; untrimmed sigma 0.178 fC
means: step 5.650 mV, gain 34.45 mV/fC, D 16.5 mV (0.479 fC), toggle error +0.00
sigmas: step 1.54 %, gain 2.04 % (TIA 0.64 %, gain stage 1.78 %), D 2.30 mV
terms of the spread (sigma over the samples, fC):
  toggle error: 0.000
  step: 0.039
  D (with quantization): 0.067
  gain: 0.061
    of which quantization (uniform over one step): 0.047; D less quantization: 0.047
  staircase rounding: 0.014 (uniform over 0.05 fC)
  root sum of squares 0.100 against the samples' 0.095 (the terms are taken as independent, which they need not be)
```

The TIA's part of the gain's spread fell from 1.23 % to 0.64 % when its
split current, level shift and cascode replica moved to vbr (design review
G6); the same 20 seeds draw other values since the netlist changed.

### What this release's changes moved

From the CI run of 7f425ae (the release before) to the run above, rows of
figtoa.toml and figtoa_crossings.toml whose figures moved, and why (the
TIA's split current, level shift and cascode replica on vbr, its follower
halved, 14 fF across Rf and R_L 2.86 kOhm, design review G4 and G6; the
bias's vbr OTA folded, G3, which left Ir within 0.03 %):
- power 5.977 -> 5.987 mW at tt; the channel bench at ff_cold 7.18 -> 7.44
  mW (the cold corners rise: vbr rises against Iref at -20 C); at
  x_fs_hot_rl 7.55 mW (8.28 before, now row power_crossed).
- jitter 16.35 to 25.40 -> 16.38 to 25.22 ps (tt 20.46 -> 20.45 ps);
  jitter_crossed 16.77 -> 17.63 ps (less current there, by design).
- threshold 2.75 to 3.30 -> 2.85 to 3.20 fC over the corners (tt 2.95
  unchanged); threshold_mismatch 2.80 to 3.25 -> 2.95 to 3.25 fC; the
  untrimmed sigma 0.285 -> 0.178 fC (stretch); threshold_crossed at
  x_fs_hot_rl 3.05 -> 3.20 fC (the chain's gain there 30.5 mV/fC: less loop
  gain at that corner).
- phase margin (6 pF) 73.47 to 76.50 -> 76.56 to 78.96 deg; at 3.4 pF 64.5
  to 69.6 -> 69.6 to 73.3 deg; at 2 pF (new row phase_margin_2p) 61.7 to
  66.6 deg.
- ToA at 8 fC at tt 1.896 -> 1.841 ns (the faster loop); tot_monotonic
  0.287 to 0.358 -> 0.311 to 0.386 ns; pair 3.5 to 4.6 -> 3.2 to 4.6 ps;
  large_charge 11.0 to 17.6 -> 10.3 to 15.6 ps; large_charge_crossed 29.5
  -> 29.0 ps.
- supply_peak 1.58 to 2.15 -> 1.51 to 2.13 mV; supply_toa -0.27 to 3.15 ->
  -0.27 to 3.35 ps; supply_peak_crossed 2.48 -> 2.31 mV.
- model_agreement 20.35 -> 25.21 ps, largest at 6 fC (the cause was not
  analysed further; 14.8 ps inside the limit); model_threshold 2.82 -> 2.84 fC;
  the model's parameter sets in model/params/ made again (`make
  model-params`).
The rows of the logic, the flow, the start-up (12.92 to 20.67 uA), the
noise rows, the DAC's INL and the discriminator's hysteresis kept their
figures.

### Earlier releases' records

The README of commit 2bcadb6 holds the tables of the benches before and
after their sizing for two cores (design review E3) and of what that
release's circuit changes moved; docs/review.md keeps their rows.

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
worst crossed corners; `signoff run signoff/figtoa2.toml` holds the
two-channel cell figtoa2 to the project's own rows at the four locked
corners and in 5 mismatch samples. The last line of each is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints. The cells
and benches that the configurations share are in
signoff/blocks/figtoa_blocks.toml.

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
gain stage stay schematic; figtoa2.toml likewise. `make check` runs the five configurations one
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
register plus n3 instead of c0 + n3, caught by logic_bench); in
signoff/figtoa2.toml, a wiring fault (figtoa2_bus_reversed: channel B's code
bus wired in the reverse order, caught by search2_errs on the two-channel
search bench).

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

figtoa2's benches feed vdd through 0.5 Ohm and 1 nH. The two-channel search
bench (benches/search2/) is a command bench, because ngspice's d_cosim runs
its Icarus image in one analysis only: its ramp deck runs both channels'
logic from the supply ramp (about 67 s at tt), its DC deck the reference
search of the same cell. The crosstalk bench starts both channels settled at
their trim codes (benches/lib/settled2.inc, the DC search for two channels)
and takes 38 ns records in 10 ps steps; the start-up bench shares its
measures with figtoa's (benches/lib/startup_measure.inc).

The outage bench (benches/outage.sp) starts cold from a 1 us ramp, runs the
search, takes vdd to 0 V and back, and runs it again after rst_n's release;
toff and trel come from its rows' `at`. Its clock stops while rst_n is low,
where the logic is held in reset and the clock reaches only the logic's
input bridge: edges there would only add breakpoints.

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
the logic's d_cosim wrappers for one and two channels, the bench stimulus
for the code sweeps, the shared ramp rig, the settled starts with their DC
searches for one and two channels, and the start-up benches' measures;
benches/model the model bench's block decks; benches/search2 the
two-channel search bench's driver and decks), rtl/ (the logic and its
d_cosim wrappers), tb/
(the logic's Icarus benches: alone with a behavioural comparator, and on the
model's channel), model/ (the real-number model, its bench's driver, the
parameter sets in model/params/), flow/ (the OpenROAD flow script, its
configuration, SDC and slack script), measure/ (jitter, threshold and hit
extraction, the supply power by block, Python), tests/ (pytest; bad inputs in
tests/cases/; the planted faults' patches in tests/faults/), layout/ (the
klayout.db script that draws the discriminator and the DAC, and the
extraction's dummy-dropping step), signoff/ (limits copied from the lock, the
configurations, the shared blocks file, the 16-crossing scan configuration,
pending list), docs/ (datasheet,
review table, design failures, the layouts' pictures and the datasheet's
plots, the scripts that make them and lay out the README's tables and the
trimmed spread's terms), .ci/ (CI and its count of simulation seconds).
