"""Lay out the trimmed threshold's terms, sample by sample, from the mismatch bench's own lines.

Reads each sample's run.log and post.log of a `signoff run` or `signoff sim` of
the mismatch bench (SPEC/mismatch/tt_sample_N) and prints a markdown table and
the spread's terms. Nothing is simulated here: the figures are the bench's,
and the arithmetic below only splits them.

A sample's threshold, in the bench's terms:
    Q = [ (T - x_H) * step + D ] / gain
  T       the trim code, c0 + 15 (code)
  x_H     where the DC toggle point lies, in codes: the preamp's output
          pa_p - pa_n read at the end of the sweep's holds falls by s per code
          while hit is high, and x_H = (target - 1) + pd(target - 1) / s is
          where it would cross zero (s from the two codes below the target,
          else the two from the target up); the search target is the code
          after it, so q = target - x_H, in (0, 1], is the quantization
  step    the mean DAC step from c0 to T at the discriminator's input (mV)
  gain    the chain's gain at 3.6 fC (mV/fC)
  D       what a pulse needs beyond the DC gap: the hysteresis and the
          comparator's dynamic term (mV), D = Q' * gain - (T - x_H) * step with
          Q' = Q - 0.025 fC, the middle of the staircase's last step
With T - x_H = 15 + e + q (e = c0 - target, the toggle error), each term's
part of a sample's distance from the mean threshold is taken to first order
about the means:
    toggle error  e * step/gain        quantization  (q - mean q) * step/gain
    step          (15 + e + q) * (step - mean step)/gain, at the mean e and q
    D             (D - mean D)/gain    gain          -(mean Q') * (gain - mean gain)/gain
and the staircase's rounding is uniform over 0.05 fC (sigma 0.014 fC).

    python3 docs/trim_spread.py [SPEC_FOLDER]     (default build/signoff/figtoa/spec)
"""
import glob
import math
import os
import re
import sys

LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
N3 = 15
STAIR = 0.05


def figures(folder):
    vals = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise SystemExit(f"trim_spread: {path} is missing")
        with open(path) as f:
            for line in f:
                m = LINE.match(line.strip())
                if m:
                    vals[m.group(1)] = float(m.group(2))
    need = ["code", "toggle_target", "toggle_error_lsb", "step_mv", "gain_mv_per_fc", "tia_mv_per_fc",
            "threshold_fc", "threshold_untrimmed_fc", "pd_m2_mv", "pd_m1_mv", "pd_0_mv", "pd_p1_mv"]
    missing = [k for k in need if k not in vals]
    if missing:
        raise SystemExit(f"trim_spread: {folder} prints no {', '.join(missing)}")
    return vals


def toggle_point(v):
    """x_H in codes, or None where the sweep's four reads do not bracket it."""
    c0 = int(round(v["code"])) - N3
    target = int(round(v["toggle_target"]))
    pd = {c0 - 2: v["pd_m2_mv"], c0 - 1: v["pd_m1_mv"], c0: v["pd_0_mv"], c0 + 1: v["pd_p1_mv"]}
    if target - 1 not in pd:
        return None
    if target - 2 in pd:
        s = pd[target - 2] - pd[target - 1]
    elif target + 1 in pd and target in pd:
        s = pd[target] - pd[target + 1]
    else:
        return None
    if s <= 0:
        return None
    return (target - 1) + pd[target - 1] / s


def mean(xs):
    return sum(xs) / len(xs)


def sigma(xs):
    m = mean(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/figtoa/spec"
    folders = sorted(glob.glob(os.path.join(spec, "mismatch", "tt_sample_*")),
                     key=lambda p: int(p.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise SystemExit(f"trim_spread: fewer than two samples under {spec}/mismatch")
    rows = []
    for folder in folders:
        v = figures(folder)
        x_h = toggle_point(v)
        if x_h is None:
            raise SystemExit(f"trim_spread: {folder}: the sweep's reads do not bracket the toggle point")
        t = v["code"]
        q_mid = v["threshold_fc"] - STAIR / 2
        d = q_mid * v["gain_mv_per_fc"] - (t - x_h) * v["step_mv"]
        rows.append(dict(n=int(folder.rsplit("_", 1)[1]), code=int(t), target=int(v["toggle_target"]),
                         e=int(v["toggle_error_lsb"]), q=v["toggle_target"] - x_h, step=v["step_mv"],
                         gain=v["gain_mv_per_fc"], tia=v["tia_mv_per_fc"], d=d, thr=v["threshold_fc"],
                         qmid=q_mid, unt=v["threshold_untrimmed_fc"]))
    m = {k: mean([r[k] for r in rows]) for k in ("e", "q", "step", "gain", "d", "qmid")}
    terms = {"toggle error": [], "quantization": [], "step": [], "D (hysteresis and dynamic)": [], "gain": []}
    for r in rows:
        g = r["gain"]
        terms["toggle error"].append((r["e"] - m["e"]) * m["step"] / g)
        terms["quantization"].append((r["q"] - m["q"]) * m["step"] / g)
        terms["step"].append((N3 + m["e"] + m["q"]) * (r["step"] - m["step"]) / g)
        terms["D (hysteresis and dynamic)"].append((r["d"] - m["d"]) / g)
        terms["gain"].append(-m["qmid"] * (g - m["gain"]) / g)
        r["parts"] = {k: terms[k][-1] for k in terms}
    print("| sample | trim code | target | toggle error | q (codes) | step (mV) | gain (mV/fC) | TIA (mV/fC) "
          "| gain stage (x) | D (mV) | threshold (fC) | untrimmed (fC) | largest term (fC) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        big = max(r["parts"].items(), key=lambda kv: abs(kv[1]))
        print(f"| {r['n']} | {r['code']} | {r['target']} | {r['e']:+d} | {r['q']:.2f} | {r['step']:.3f} "
              f"| {r['gain']:.2f} | {r['tia']:.3f} | {r['gain'] / r['tia']:.3f} | {r['d']:.1f} | {r['thr']:.2f} "
              f"| {r['unt']:.2f} | {big[0]} {big[1]:+.3f} |")
    thr = [r["thr"] for r in rows]
    print()
    print(f"{len(rows)} samples: threshold {min(thr):.2f} to {max(thr):.2f} fC, sigma {sigma(thr):.3f} fC; "
          f"untrimmed sigma {sigma([r['unt'] for r in rows]):.3f} fC")
    print(f"means: step {m['step']:.3f} mV, gain {m['gain']:.2f} mV/fC, D {m['d']:.1f} mV "
          f"({m['d'] / m['gain']:.3f} fC), q {m['q']:.2f}, toggle error {m['e']:+.2f}")
    print(f"sigmas: step {sigma([r['step'] for r in rows]) / m['step'] * 100:.2f} %, "
          f"gain {sigma([r['gain'] for r in rows]) / m['gain'] * 100:.2f} % "
          f"(TIA {sigma([r['tia'] for r in rows]) / mean([r['tia'] for r in rows]) * 100:.2f} %, "
          f"gain stage {sigma([r['gain'] / r['tia'] for r in rows]) / mean([r['gain'] / r['tia'] for r in rows]) * 100:.2f} %), "
          f"D {sigma([r['d'] for r in rows]):.2f} mV")
    total = 0.0
    print("terms of the spread (sigma over the samples, fC):")
    for k, xs in terms.items():
        s = sigma(xs)
        total += s * s
        print(f"  {k}: {s:.3f}")
    print(f"  staircase rounding: {STAIR / math.sqrt(12):.3f} (uniform over {STAIR} fC)")
    total += (STAIR / math.sqrt(12)) ** 2
    print(f"  root sum of squares {math.sqrt(total):.3f} against the samples' {sigma(thr):.3f} "
          "(the terms are not independent: the sum need not match)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
