"""Lay out the README's diagnostic figures from the benches' own lines of a `signoff run`.

    python3 docs/diagnostics_table.py [build/signoff/figtoa/spec]
    python3 docs/diagnostics_table.py --figtoa2 [build/signoff/figtoa2/spec]

Each bench prints `name = number` lines into run.log (the deck), post.log
(its post script) or command.log (a command bench) in
build/signoff/CONFIG/spec/BENCH/CORNER/. This script reads those lines at the
four locked corners and prints one row per corner: for figtoa, the channel's
figures; with --figtoa2, the two-channel cell's (search2 and crosstalk).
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
    for name in ("run.log", "post.log", "command.log"):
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


def figtoa2(spec):
    print("| corner | codes A / B (DC search's c0 + 15) | power per channel (mW) | ToA shift, 100 fC next door at once / 1 ns / 25 ns before (ps) "
          "| quiet channel's gout - ref, 100 / 20 fC next door (mV; fC) | other channel's ref while a code steps (mV; LSB) | vdd at the pins (mV) |")
    print("|---|---|---|---|---|---|---|")
    for c in CORNERS:
        s2 = figures(spec, "search2", c)
        xt = figures(spec, "crosstalk", c)
        print(f"| {c} | {fmt(s2.get('code_a'), 0)} / {fmt(s2.get('code_b'), 0)} ({fmt(s2.get('code_dc_a'), 0)} / {fmt(s2.get('code_dc_b'), 0)}) "
              f"| {fmt(s2.get('power_per_channel_mw'), 2)} "
              f"| {fmt(xt.get('toa_shift_same_ps'), 1)} / {fmt(xt.get('toa_shift_1ns_ps'), 1)} / {fmt(xt.get('toa_shift_25ns_ps'), 1)} "
              f"| {fmt(xt.get('quiet_peak_100fc_mv'), 2)} / {fmt(xt.get('quiet_peak_20fc_mv'), 2)}; {fmt(xt.get('quiet_peak_100fc_fc'), 3)} / {fmt(xt.get('quiet_peak_20fc_fc'), 3)} "
              f"| {fmt(xt.get('spike_ref_mv'), 2)}; {fmt(xt.get('spike_ref_lsb'), 2)} | {fmt(xt.get('supply_bounce_mv'), 2)} |")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--figtoa2":
        figtoa2(sys.argv[2] if len(sys.argv) > 2 else "build/signoff/figtoa2/spec")
        return
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/figtoa/spec"
    print("| corner | ToA / ToT at 8 fC (ns) | trim code | gain (mV/fC) | threshold (fC) | noise at disc input (mV rms) "
          "| jitter (ps) | 100 fC then 8 fC (ps) | pair undershoot (mV) | phase margin 6 / 3.4 / 2 pF (deg) | Iref / Ir (uA) | power (mW) |")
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
              f"| {fmt(lo.get('phase_margin_deg'), 1)} / {fmt(lo.get('phase_margin_3p4_deg'), 1)} / {fmt(lo.get('phase_margin_2p_deg'), 1)} | {fmt(st.get('iref_least_ua'), 1)} / {fmt(st.get('ir_least_ua'), 1)} "
              f"| {fmt(ch.get('power_mw'), 2)} |")


if __name__ == "__main__":
    main()
