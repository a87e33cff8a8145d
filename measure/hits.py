"""Hits, ToA and ToT of a whole-channel transient.

The bench writes the time and `hit` (wrdata) and a schedule of `key value`
lines: vdd, count_from and count_to (the window in which every rising edge of
hit is a hit), window (how long after a pulse's start its hit may come), and
pulses with t0, t1, ... their start times. For each pulse k:
    toa_k = first rising edge of hit in [t_k, t_k + window) - t_k
    tot_k = the falling edge after it - that rising edge

    python3 -m measure.hits --schedule s.txt --tran t.txt --figures channel|burst|noise
prints the figures of that bench:
    channel: hits, toa_ns, tot_ns (pulse 0)
    burst:   fires (= hits), tot_ns_K for each pulse, tot_step_min_ns (least rise of ToT
             from one pulse to the next; the pulses come in rising charge)
    noise:   hits, pulses_missed (no edge in a pulse's window), pulses_fired_twice
             (two or more edges in one window) and hits_outside (edges in the
             counting window that belong to no pulse)
"""
import argparse
import sys

import numpy as np

from .threshold import rising_edges
from .waveform import MeasureError, read_schedule, read_table


def falling_edges(t, v, vdd):
    """Times where v falls through vdd/2 after having been above 0.7*vdd."""
    return rising_edges(t, vdd - np.asarray(v, float), vdd)


def pulse_timing(rises, falls, start, window):
    """(toa, tot) of the first rising edge in [start, start + window); None if it did not fire.

    A hit that has not ended by the end of the record has no ToT: that fails.
    """
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    inside = rises[(rises >= start) & (rises < start + window)]
    if inside.size == 0:
        return None
    r = inside[0]
    after = falls[falls > r]
    if after.size == 0:
        raise MeasureError(f"the hit that rose at {r:g} s has not fallen by the end of the record")
    return r - start, after[0] - r


def edges_per_pulse(rises, starts, window):
    """Rising edges of hit in [start, start + window) of each pulse; the windows must not overlap."""
    starts = np.asarray(starts, float)
    if starts.size > 1 and np.any(np.diff(starts) < window):
        raise MeasureError("pulse windows overlap: an edge would count for two pulses")
    rises = np.asarray(rises, float)
    return [int(np.count_nonzero((rises >= s) & (rises < s + window))) for s in starts]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--schedule", required=True)
    ap.add_argument("--tran", required=True, help="wrdata with column `hit`")
    ap.add_argument("--figures", required=True, choices=["channel", "burst", "noise"])
    args = ap.parse_args(argv)
    try:
        sch = read_schedule(args.schedule, ["vdd", "count_from", "count_to", "window", "pulses"])
        n = int(sch["pulses"])
        need = {"channel": 1, "burst": 2, "noise": 1}[args.figures]
        if n < need:
            raise MeasureError(f"figures {args.figures} need at least {need} pulses, the schedule has {n}")
        starts = [read_schedule(args.schedule, [f"t{k}"])[f"t{k}"] for k in range(n)]
        tr = read_table(args.tran, ["hit"])
        t = tr[next(iter(tr))]
        if t[-1] < sch["count_to"]:
            raise MeasureError(f"the record ends at {t[-1]:g} s, before count_to = {sch['count_to']:g} s")
        vdd = sch["vdd"]
        rises = rising_edges(t, tr["hit"], vdd)
        falls = falling_edges(t, tr["hit"], vdd)
        counted = rises[(rises >= sch["count_from"]) & (rises < sch["count_to"])]
        hits = int(counted.size)
        if args.figures == "noise":
            per_pulse = edges_per_pulse(counted, starts, sch["window"])
            inside = sum(per_pulse)
            print(f"hits = {hits}")
            print(f"pulses_missed = {sum(1 for n in per_pulse if n == 0)}")
            print(f"pulses_fired_twice = {sum(1 for n in per_pulse if n > 1)}")
            print(f"hits_outside = {hits - inside}")
            return 0
        timing = [pulse_timing(rises, falls, s, sch["window"]) for s in starts]
        if args.figures == "channel":
            print(f"hits = {hits}")
            if timing[0] is None:
                raise MeasureError("the pulse did not fire: no ToA or ToT")
            print(f"toa_ns = {timing[0][0] * 1e9:.6g}")
            print(f"tot_ns = {timing[0][1] * 1e9:.6g}")
        elif args.figures == "burst":
            print(f"fires = {hits}")
            tots = []
            for k, tm in enumerate(timing):
                if tm is None:
                    raise MeasureError(f"pulse {k} did not fire: no ToT")
                tots.append(tm[1])
                print(f"toa_ns_{k} = {tm[0] * 1e9:.6g}")
                print(f"tot_ns_{k} = {tm[1] * 1e9:.6g}")
            steps = np.diff(tots)
            print(f"tot_step_min_ns = {float(np.min(steps)) * 1e9:.6g}")
    except MeasureError as exc:
        print(f"measure.hits: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
