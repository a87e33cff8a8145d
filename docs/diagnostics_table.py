"""Lay out the README's diagnostic figures from the benches' own lines of a `signoff run`.

    python3 docs/diagnostics_table.py [build/signoff/figtoa/spec]

Each bench prints `name = number` lines into run.log (the deck) or post.log
(its post script) in build/signoff/figtoa/spec/BENCH/CORNER/. This script
reads those lines at the four locked corners and prints one row per corner.
A figure that a run did not print is written as "none": nothing is filled in.
The figures are the benches'; this script only lays them out.
"""
import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


def figures(spec, bench, corner):
    out = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(spec, bench, corner, name)
        if not os.path.exists(path):
            continue
        with open(path) as fh:
            for line in fh:
                m = LINE.match(line.strip())
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def fmt(v, nd):
    return "none" if v is None else f"{v:.{nd}f}"


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/figtoa/spec"
    print("| corner | ToA / ToT at 8 fC (ns) | trim code | gain (mV/fC) | threshold (fC) | noise at disc input (mV rms) "
          "| jitter (ps) | 100 fC then 8 fC (ps) | pair undershoot (mV) | phase margin 6 / 3.4 pF (deg) | Iref (uA) | power (mW) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        ch = figures(spec, "channel", c)
        th = figures(spec, "threshold", c)
        no = figures(spec, "noise", c)
        ji = figures(spec, "jitter", c)
        la = figures(spec, "large", c)
        pa = figures(spec, "pair", c)
        lo = figures(spec, "loop", c)
        st = figures(spec, "startup", c)
        print(f"| {c} | {fmt(ch.get('toa_ns'), 3)} / {fmt(ch.get('tot_ns'), 3)} | {fmt(ch.get('code'), 0)} "
              f"| {fmt(th.get('gain_mv_per_fc'), 1)} | {fmt(th.get('threshold_fc'), 2)} | {fmt(no.get('noise_circuit_mv'), 2)} "
              f"| {fmt(ji.get('jitter_ps'), 1)} | {fmt(la.get('toa_shift_100fc_ps'), 1)} | {fmt(pa.get('undershoot_mv'), 2)} "
              f"| {fmt(lo.get('phase_margin_deg'), 1)} / {fmt(lo.get('phase_margin_3p4_deg'), 1)} | {fmt(st.get('iref_ua'), 1)} "
              f"| {fmt(ch.get('power_mw'), 2)} |")


if __name__ == "__main__":
    main()
