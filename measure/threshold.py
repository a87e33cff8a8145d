"""Threshold extraction from a whole-channel transient.

Effective threshold: the least charge of the bench pulse that fires the
channel. The bench sends lone pulses of rising charge q_k = q0 + k*dq, one
every `spacing` from `t_first`; pulse k fired if `hit` rises within `window`
of its start. The threshold is the charge of the first pulse that fired.
A staircase of uneven steps gives each charge as q_0, q_1, ... q_{n-1} in
place of q0_fc and dq_fc.

Search target: the lowest code at which the channel stops firing on its
baseline when the code steps up from 0. Under override the bench holds code 0,
then codes sweep_first, sweep_first + 1, ... each for `sweep_hold`; a code
fires if `hit` is high at the end of its hold. The search's toggle code is
c0 = code - n3, and toggle_error_lsb = c0 - target.

    python3 -m measure.threshold --schedule sched.txt --tran tran.txt
reads `hit` from the transient and the keys below from the schedule, and
prints threshold_fc, toggle_target, toggle_code, toggle_error_lsb and counts.
With --no-sweep the bench made no code sweep. With --untrimmed a second
staircase (keys u_t_first, u_pulses, u_q0_fc, u_dq_fc, same spacing and
window) was sent with a fixed code under override, and threshold_untrimmed_fc
is its least firing charge.
"""
import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_schedule, read_table

PULSE_KEYS = ["vdd", "t_first", "spacing", "window", "pulses"]
EVEN_KEYS = ["q0_fc", "dq_fc"]
UNTRIMMED_KEYS = ["u_t_first", "u_pulses", "u_q0_fc", "u_dq_fc"]
SWEEP_KEYS = ["sweep_t0", "sweep_hold", "sweep_first", "sweep_count", "code", "n3"]


def rising_edges(t, v, vdd):
    """Times where v rises through vdd/2 after having been below 0.3*vdd, so a slow or noisy edge counts once."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    lo, mid = 0.3 * vdd, 0.5 * vdd
    edges = []
    armed = v[0] < lo
    for i in range(t.size - 1):
        if v[i] < lo:
            armed = True
        if armed and v[i] < mid <= v[i + 1]:
            frac = (mid - v[i]) / (v[i + 1] - v[i])
            edges.append(t[i] + frac * (t[i + 1] - t[i]))
            armed = False
    return np.array(edges)


def level_at(t, v, when):
    """Linear interpolation of v at time `when`, which must lie inside the record."""
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def fired_pulses(edges, starts, window):
    """Number of rising edges of hit within [start, start + window) of each pulse."""
    edges = np.asarray(edges, float)
    return [int(np.count_nonzero((edges >= s) & (edges < s + window))) for s in starts]


def least_firing_charge(charges, fires):
    """Charge of the first pulse that fired, in a staircase of rising charge.

    Fails if no pulse fired or if the lowest one did (the threshold is then
    outside the staircase and no figure can be given). Also returns the count of
    pulses above it that did not fire (a channel whose firing is not monotonic).
    """
    charges = np.asarray(charges, float)
    if charges.size == 0 or len(fires) != charges.size:
        raise MeasureError("charges and fires must be non-empty and of equal length")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the staircase's charges must rise")
    fired = [f > 0 for f in fires]
    if not any(fired):
        raise MeasureError(f"no pulse fired up to {charges[-1]:.3g} fC: threshold above the staircase")
    first = fired.index(True)
    if first == 0:
        raise MeasureError(f"the lowest pulse ({charges[0]:.3g} fC) fired: threshold below the staircase")
    missed_above = sum(1 for f in fired[first:] if not f)
    return float(charges[first]), missed_above


def staircase_charges(sch, n, listed):
    """The staircase's charges: q_0 .. q_{n-1} if listed, else q0_fc + k * dq_fc."""
    if n < 2:
        raise MeasureError(f"a staircase needs at least two pulses, the schedule has {n}")
    if listed:
        missing = [f"q_{k}" for k in range(n) if f"q_{k}" not in sch]
        if missing:
            raise MeasureError(f"the schedule lists q_0 but not {', '.join(missing[:5])}")
        if f"q_{n}" in sch:
            raise MeasureError(f"the schedule lists q_{n}, more charges than its {n} pulses")
        return np.array([sch[f"q_{k}"] for k in range(n)])
    missing = [k for k in EVEN_KEYS if k not in sch]
    if missing:
        raise MeasureError(f"the schedule has neither q_0, q_1, ... nor {', '.join(missing)}")
    return sch["q0_fc"] + sch["dq_fc"] * np.arange(n)


def toggle_target(codes, levels, vdd):
    """Lowest code of an ascending sweep at which hit is low; the sweep must start on a firing code."""
    if len(codes) != len(levels) or len(codes) < 2:
        raise MeasureError("the code sweep needs at least two codes with a level each")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("the code sweep must rise")
    high = [lv > vdd / 2 for lv in levels]
    if not high[0]:
        raise MeasureError(f"code {codes[0]} at the start of the sweep does not fire")
    for c, h in zip(codes, high):
        if not h:
            return int(c)
    raise MeasureError(f"hit is still high at code {codes[-1]}: target above the sweep")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--schedule", required=True)
    ap.add_argument("--tran", required=True, help="wrdata with column `hit`")
    ap.add_argument("--no-sweep", action="store_true", help="the bench made no override sweep")
    ap.add_argument("--untrimmed", action="store_true", help="a second staircase at a fixed code")
    args = ap.parse_args(argv)
    try:
        keys = PULSE_KEYS + ([] if args.no_sweep else SWEEP_KEYS) + (UNTRIMMED_KEYS if args.untrimmed else [])
        sch = read_schedule(args.schedule, keys)
        n_main = int(sch["pulses"])
        listed = "q_0" in sch
        charges_main = staircase_charges(sch, n_main, listed)
        tr = read_table(args.tran, ["hit"])
        t = tr[next(iter(tr))]
        hit = tr["hit"]
        vdd = sch["vdd"]
        edges = rising_edges(t, hit, vdd)
        stairs = [("", sch["t_first"], charges_main)]
        if args.untrimmed:
            n_u = int(sch["u_pulses"])
            stairs.append(("_untrimmed", sch["u_t_first"], sch["u_q0_fc"] + sch["u_dq_fc"] * np.arange(n_u)))
        for tag, t_first, charges in stairs:
            n = len(charges)
            starts = t_first + sch["spacing"] * np.arange(n)
            if starts[-1] + sch["window"] > t[-1]:
                raise MeasureError("the record ends before the last pulse's window")
            fires = fired_pulses(edges, starts, sch["window"])
            thr, missed = least_firing_charge(charges, fires)
            print(f"threshold{tag}_fc = {thr:.6g}")
            print(f"pulses{tag}_fired = {sum(1 for f in fires if f)}")
            print(f"pulses{tag}_missed_above_threshold = {missed}")
            print(f"pulses{tag}_firing_twice = {sum(1 for f in fires if f > 1)}")
        if not args.no_sweep:
            hold = sch["sweep_hold"]
            codes = [0] + [int(sch["sweep_first"]) + k for k in range(int(sch["sweep_count"]))]
            ends = [sch["sweep_t0"] + hold * (k + 1) for k in range(len(codes))]
            levels = [level_at(t, hit, e - 0.05 * hold) for e in ends]
            target = toggle_target(codes, levels, vdd)
            c0 = int(round(sch["code"])) - int(round(sch["n3"]))
            print(f"toggle_target = {target}")
            print(f"toggle_code = {c0}")
            print(f"toggle_error_lsb = {c0 - target}")
    except MeasureError as exc:
        print(f"measure.threshold: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
