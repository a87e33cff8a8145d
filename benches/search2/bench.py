"""figtoa2 search bench: both channels' searches from one supply ramp against a
DC search of the same figtoa2.

signoff runs it as a command bench at each corner and mismatch sample that a
row asks for, with SIGNOFF_HEADER (models, corner, temperature, supply, seed)
and SIGNOFF_NETLIST (the blocks, as the configuration lists them) set, in
SIGNOFF_DIR. Two decks of benches/search2/, each through that header and
netlist (model/bench.py's run_deck), because ngspice's d_cosim runs its
Icarus image in one analysis only, so the logic's transient and a search of
operating points can't share a deck:
  ramp.sp  figtoa2 and both channels' logic in one d_cosim instance, from a
           supply ramp: each logic's code and err, each channel's hits for
           8 fC after the searches, the supply power; and, at 9.15 us, the
           idle values vbn, each TIA's output and each gout - ref
  dc.sp    the same figtoa2, codes from sources: each channel's toggle code
           c0 by a DC search, then the idle values at the logic's codes
Both decks put the cell first, so that the kit's mismatch draws, taken in
the order of the netlist, are the same cell's in both; the idle values are
compared to show it, and a difference above IDLE_TOL_MV (a mismatch sample's
gout - ref spreads by ~5 mV) stops the bench: then the two decks would not
have simulated the same cell and the comparison would mean nothing.
Prints every figure of both decks and
  code_dc_a, code_dc_b           c0 + N3 of the DC search, the code the logic should end on
  code_error_a_lsb, code_error_b_lsb   the logic's code less code_dc, in codes
  errs                           err_a + err_b
  idle_match_mv                  the largest |ramp - dc| of the idle values, in mV
Exits non-zero when a simulation fails or a figure can't be read.

    python3 benches/search2/bench.py
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model.bench import BenchError, run_deck  # noqa: E402

N3 = 15              # the logic's trim, codes above the toggle code
IDLE_TOL_MV = 1.0    # largest |ramp - dc| of an idle value for one and the same cell
FOLDER = os.path.join("benches", "search2")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, names, deck):
    """The last value printed as `name = number` for each of names in a log's
    text; a name missing or not a number is an error."""
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{deck}: no line '{name} = ...' in its log")
        if not re.fullmatch(NUMBER, found[-1]):
            raise BenchError(f"{deck}: '{name} = {found[-1]}' is not a number")
        out[name] = float(found[-1])
    return out


RAMP = ["code_a", "code_b", "err_a", "err_b", "tdone_a_us", "tdone_b_us", "hits_a", "hits_b",
        "power_mw", "power_per_channel_mw", "idle_vbn_v", "idle_tout_a_v", "idle_tout_b_v",
        "idle_gref_a_mv", "idle_gref_b_mv"]
RAMP_MAYBE = ["toa_a_ns", "toa_b_ns"]
DC = ["toggle_code_dc_a", "toggle_code_dc_b", "dc_vbn_v", "dc_tout_a_v", "dc_tout_b_v",
      "dc_gref_a_mv", "dc_gref_b_mv"]


def compare(ramp, dc):
    """The derived figures from the two decks' figures."""
    fig = {}
    for ch in "ab":
        code_dc = dc[f"toggle_code_dc_{ch}"] + N3
        fig[f"code_dc_{ch}"] = code_dc
        fig[f"code_error_{ch}_lsb"] = ramp[f"code_{ch}"] - code_dc
    fig["errs"] = ramp["err_a"] + ramp["err_b"]
    diffs = [1e3 * abs(ramp["idle_vbn_v"] - dc["dc_vbn_v"])]
    for ch in "ab":
        diffs.append(1e3 * abs(ramp[f"idle_tout_{ch}_v"] - dc[f"dc_tout_{ch}_v"]))
        diffs.append(abs(ramp[f"idle_gref_{ch}_mv"] - dc[f"dc_gref_{ch}_mv"]))
    fig["idle_match_mv"] = max(diffs)
    return fig


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "search2")
    os.makedirs(work, exist_ok=True)
    log = run_deck("ramp.sp", work, folder=FOLDER)
    ramp = figures(log, RAMP, "ramp.sp")
    for name in RAMP_MAYBE:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.M)
        if found:
            ramp[name] = float(found[-1])
    for ch in "ab":
        c = ramp[f"code_{ch}"]
        if c != int(c) or not 0 <= c <= 63:
            raise BenchError(f"ramp.sp: code_{ch} = {c} is not a code")
    codes = (f".param code_a_logic={int(ramp['code_a'])} code_b_logic={int(ramp['code_b'])}\n")
    log = run_deck("dc.sp", work, {"codes.inc": codes}, folder=FOLDER)
    dc = figures(log, DC, "dc.sp")
    fig = compare(ramp, dc)
    for name, value in list(ramp.items()) + list(dc.items()) + list(fig.items()):
        print(f"{name} = {value:.6g}")
    if fig["idle_match_mv"] > IDLE_TOL_MV:
        raise BenchError(f"the ramp and DC decks' idle values differ by {fig['idle_match_mv']:.3g} mV "
                         f"(more than {IDLE_TOL_MV} mV): they did not simulate the same cell")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"Error: search2: {e}", file=sys.stderr)
        sys.exit(1)
