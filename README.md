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
| bias | cells/bias.spice `figtoa_bias` | beta multiplier (K = 4, res_high_po), start-up that acts only while the loop is off; Iref 20 uA |
| TIA | cells/tia.spice `figtoa_tia` | shunt-feedback TIA: low-Vt NMOS input, NMOS cascode with split current, low-Vt source follower, Rf 10.7 kOhm |
| gain | cells/gain.spice `figtoa_gain` | AC-coupled (3 pF MIM) degenerated cascode common source, gain ~5, bias from an Iref-tracking node; identical replica drives `ref` |
| DAC | cells/dac.spice `figtoa_dac` (written by cells/gen/dac.py) | 63 PMOS unit sources steered into `ref`, 24-unit NMOS pedestal; step ~6.3 mV (~0.17 fC) |
| disc | cells/disc.spice `figtoa_disc` | resistively loaded NMOS preamp, second stage, push-pull comparator with ~2.6 mV hysteresis, inverters to `hit` |
| channel, top | cells/channel.spice, cells/figtoa.spice | the blocks with estimated wire loads; bias + one channel |
| logic | rtl/figtoa_cal.sv | settle 128 clocks, MSB-first search (each trial from code 0, majority of 15 samples), confirmation at max(c0 - 2, 0) and c0 + 1, result c0 + N3 (N3 = 15), err, override |

## Results

RESULTS_TABLE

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
