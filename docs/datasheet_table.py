"""The datasheet's table of figures, from sign-off runs' values.

    python3 docs/datasheet_table.py 'NAME=FOLDER' ['NAME=FOLDER' ...] > table.md
    python3 docs/datasheet_table.py --model build/model_params > model_table.md

Each FOLDER is build/signoff of `make check` (its figtoa, figtoa_crossings,
figtoa_disc, figtoa_dac and figtoa2 runs: spec/values.csv in each), or the --out of a
`signoff sim` (spec/values.csv); NAME is the words that name the run (command,
commit). A row is taken from the first run that has it, and the table says
which. Each row gets its conditions, its value at tt, its least and largest
value over the corners (or samples) with where they fell, its limit from the
configurations, its view and its run. Fails when a run has no values at all
or a row has no value in any run.
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the views: what each configuration simulates (signoff's values.csv says
# "schematic" for a kind-models run, whose drawn blocks are extracted)
CHANNEL = "transistors: disc, DAC extracted; bias, TIA, gain schematic"
VIEW = {"schematic": CHANNEL, "layout": "transistors: the block extracted", "configured": "logic (RTL, Icarus)"}

# row -> (parameter, conditions); rows not listed are left out of the table
ROWS = [
    ("power", "Supply power", "1.8 V, idle at the trim code"),
    ("power_crossed", "Supply power, the highest of the 16 crossings", "x_fs_hot_rl: 85 C, 1.71 V, low-ohmic"),
    ("jitter", "ToA jitter (.noise estimate)", "8 fC into 3.4 pF, extracted discriminator"),
    ("threshold", "Effective threshold after trim", "every corner"),
    ("threshold_typical", "Effective threshold after trim, typical", "tt"),
    ("threshold_mismatch", "Effective threshold after trim, 20 mismatch samples", "tt, fixed seeds"),
    ("threshold_sigma_untrimmed", "Threshold sigma before trim (stretch)", "tt, 20 samples at code 39"),
    ("threshold_crossed", "Effective threshold after trim, worst crossed corners", "x_fs_hot_rl, x_sf_cold_rl"),
    ("toggle", "Baseline toggle point less the search target", "after the search"),
    ("toggle_mismatch", "Toggle point less the search target, 20 samples", "tt"),
    ("fires", "Pulses of 5, 8, 12, 20 fC that fire", "3.4 pF"),
    ("tot_monotonic", "Least ToT step between 5, 8, 12 and 20 fC", "3.4 pF"),
    ("pair", "ToA shift of an 8 fC pulse 25 ns after another", "3.4 pF"),
    ("large_charge", "ToA shift of an 8 fC pulse 25 ns after 100 fC", "trim code"),
    ("phase_margin", "TIA loop phase margin", "6 pF"),
    ("phase_margin_2p", "TIA loop phase margin", "2 pF"),
    ("startup", "Bias current after a supply ramp (the lower of 100 ns and 100 us)", "ramp from 0 V"),
    ("supply_peak", "gout - ref after a 10 mV supply step", "1 ns edge"),
    ("supply_toa", "ToA shift 5 ns after a 10 mV supply step", "8 fC"),
    ("supply_hits", "False hits after a 50 mV supply step", "no charge"),
    ("noise_double_fire", "Noisy 5 and 8 fC pulses that fire twice", "seeded noise sized from .noise"),
    ("noise_baseline_hits", "Hits on the noisy baseline", "between 12 pulses"),
    ("disc_hysteresis", "Discriminator hysteresis", "block alone"),
    ("dac_inl", "DAC integral non-linearity", "64 codes, block alone"),
    ("power_per_channel", "figtoa2: supply power over two channels", "one bias, two channels, idle after both searches"),
    ("search2_code_a", "figtoa2: channel A's code less c0 + 15 of a DC search", "both searches from one ramp"),
    ("search2_code_b", "figtoa2: channel B's code less c0 + 15 of a DC search", "both searches from one ramp"),
    ("search2_code_b_mismatch", "figtoa2: channel B's code less c0 + 15, 5 samples", "tt, fixed seeds"),
    ("xtalk_toa_same", "figtoa2: victim's ToA shift, 100 fC next door at the same time", "8 fC, trim codes"),
    ("xtalk_toa_1ns", "figtoa2: victim's ToA shift, 100 fC next door 1 ns before", "8 fC, trim codes"),
    ("xtalk_toa_25ns", "figtoa2: victim's ToA shift, 100 fC next door 25 ns before", "8 fC, trim codes"),
    ("xtalk_quiet_100fc", "figtoa2: quiet channel's hits, 100 fC next door", "no charge in the victim"),
    ("startup2", "figtoa2: bias current after a supply ramp, both channels on it", "ramp from 0 V"),
    ("model_agreement", "Model ToA less the transistors', 6 to 20 fC", "tt, trim code"),
    ("model_threshold", "Model's effective threshold", "tt, trim code"),
    ("logic_bench", "Failed checks of the logic on the model's channel", "worst-noise corner's set"),
    ("logic_reset", "Logic outputs unknown after reset", "Icarus"),
    ("search_noise", "Searches off by more than a step, of 1000 at 9.6 mV rms", "behavioural comparator"),
    ("flow_route", "Logic: routed DRC violations", "sky130hd, 40 MHz"),
    ("flow_antenna", "Logic: antenna violations", "sky130hd"),
    ("setup_slow", "Logic: setup slack, slow, 5 % derate", "ss 100 C 1.60 V"),
    ("hold_slow", "Logic: hold slack, slow, 5 % derate", "ss 100 C 1.60 V"),
    ("setup_fast", "Logic: setup slack, fast, 5 % derate", "ff -40 C 1.95 V"),
    ("hold_fast", "Logic: hold slack, fast, 5 % derate", "ff -40 C 1.95 V"),
]
MODEL_ROWS = {"model_agreement", "model_threshold"}
CONFIGS = ["figtoa", "figtoa_crossings", "figtoa_disc", "figtoa_dac", "figtoa2"]


def limits():
    out = {}
    for name in ["figtoa.limits.toml", "figtoa.toml", "figtoa_crossings.toml", "figtoa_disc.toml", "figtoa_dac.toml",
                 "figtoa2.toml"]:
        path = os.path.join(ROOT, "signoff", name)
        with open(path, "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                lo, hi = s.get("min"), s.get("max")
                if lo is not None and hi is not None:
                    out[s["name"]] = f"{lo:g} to {hi:g}"
                elif hi is not None:
                    out[s["name"]] = f"<= {hi:g}"
                elif lo is not None:
                    out[s["name"]] = f">= {lo:g}"
                if s.get("stretch"):
                    out[s["name"]] += " (stretch)"
    return out


def read(folder):
    """row -> [(where, value, unit, netlist)] of one run's values.csv files."""
    paths = [os.path.join(folder, c, "spec", "values.csv") for c in CONFIGS]
    paths = [p for p in paths if os.path.isfile(p)] or [p for p in [os.path.join(folder, "spec", "values.csv")] if os.path.isfile(p)]
    if not paths:
        sys.exit(f"datasheet_table: no values.csv under {folder}")
    vals = {}
    for path in paths:
        with open(path) as f:
            for r in csv.DictReader(f):
                vals.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"], r["netlist"]))
    return vals


# the model bench's figures at each corner (`make model-params`: FOLDER/spec/model/CORNER/command.log)
MODEL_TABLE = [
    ("peak_1fc_mv", "the chain's peak for 1 fC at gout - ref (mV)"),
    ("peaking_time_ns", "peaking time from the pulse's start, transistors (ns)"),
    ("model_peaking_time_ns", "peaking time, model (ns)"),
    ("gain_mv_per_ua", "G (mV/uA)"),
    ("tau_a_ns", "TAU_A (ns)"),
    ("tau_b_ns", "TAU_B (ns)"),
    ("t_d_ns", "T_D (ns)"),
    ("v_c_mv", "V_C (mV)"),
    ("pedestal_mv", "PEDESTAL (mV)"),
    ("step_mv", "STEP (mV)"),
    ("v_up_mv", "V_UP (mV)"),
    ("v_dn_mv", "V_DN (mV)"),
    ("offset_mv", "offset, (V_UP + V_DN) / 2 (mV)"),
    ("hysteresis_mv", "hysteresis, V_UP - V_DN (mV)"),
    ("t_on_ns", "T_ON (ns)"),
    ("k_on_mv_ns", "K_ON (mV ns)"),
    ("t_off_ns", "T_OFF (ns)"),
    ("noise_mv", "NOISE_MV (mV rms)"),
    ("toggle_code_dc", "toggle code, transistors (DC search)"),
    ("toggle_code_model", "toggle code, model"),
    ("threshold_fc", "model's threshold at the trim code (fC)"),
    ("model_jitter_8fc_ps", "model's jitter at 8 fC, 100 seeded pulses (ps)"),
    ("toa_q6_ns", "ToA at 6 fC, transistors (ns)"),
    ("model_toa_q6_ns", "ToA at 6 fC, model (ns)"),
    ("toa_q20_ns", "ToA at 20 fC, transistors (ns)"),
    ("model_toa_q20_ns", "ToA at 20 fC, model (ns)"),
    ("toa_error_ps", "toa_error_ps, largest over 6 to 20 fC (ps)"),
]
MODEL_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def model_table(folder):
    """The model bench's parameters and figures at the four corners, one column each."""
    figs = {}
    for c in MODEL_CORNERS:
        path = os.path.join(folder, "spec", "model", c, "command.log")
        if not os.path.isfile(path):
            sys.exit(f"datasheet_table: {path} is missing")
        with open(path) as f:
            figs[c] = dict(line.split(" = ", 1) for line in f.read().splitlines() if " = " in line)
    print("| | " + " | ".join(MODEL_CORNERS) + " |")
    print("|---|" + "---|" * len(MODEL_CORNERS))
    for key, words in MODEL_TABLE:
        cells = []
        for c in MODEL_CORNERS:
            if key not in figs[c]:
                sys.exit(f"datasheet_table: no {key} in the model bench's log at {c}")
            cells.append(f"{float(figs[c][key]):.4g}")
        print(f"| {words} | " + " | ".join(cells) + " |")


def main(runs):
    sources = [(name, read(folder)) for name, folder in runs]
    lim = limits()
    print("Generated by `python3 docs/datasheet_table.py` from the runs named in its last column.\n")
    print("| parameter | conditions | tt | least .. largest (where) | limit | unit | view | run |")
    print("|---|---|---|---|---|---|---|---|")
    for row, name, cond in ROWS:
        found = [(n, v[row]) for n, v in sources if row in v]
        if not found:
            sys.exit(f"datasheet_table: no value of the row {row} in any run")
        run, v = found[0]
        tt = [x for x in v if x[0] == "tt"]
        lo = min(v, key=lambda x: x[1])
        hi = max(v, key=lambda x: x[1])
        if len(v) > 1:
            span = f"{lo[1]:.4g} ({lo[0]}) .. {hi[1]:.4g} ({hi[0]})"
        else:
            span = "" if tt else f"{v[0][1]:.4g} ({v[0][0]})"
        view = "model (parameters from block simulations at the corner)" if row in MODEL_ROWS else VIEW.get(v[0][3], v[0][3])
        if row.startswith(("flow_", "setup_", "hold_")):
            view = "logic (OpenROAD flow, routed)"
        ttv = f"{tt[0][1]:.4g}" if tt else ""
        print(f"| {name} | {cond} | {ttv} | {span} | {lim.get(row, '')} | {v[0][2]} | {view} | {run} |")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--model":
        model_table(sys.argv[2])
        sys.exit(0)
    if len(sys.argv) < 2 or any("=" not in a for a in sys.argv[1:]):
        sys.exit(__doc__)
    main([tuple(a.split("=", 1)) for a in sys.argv[1:]])
