"""Lay out the trimmed threshold's terms, sample by sample, from the mismatch bench's own lines.

Reads each sample's run.log and post.log of a `signoff run` or `signoff sim` of
the mismatch bench (SPEC/mismatch/tt_sample_N) and prints a markdown table and
the spread's terms. Nothing is simulated here: the figures are the bench's,
and the arithmetic below only splits them.

A sample's threshold, in the bench's terms:
    Q = [ (T - target + 1/2) * step + D ] / gain
  T       the trim code, c0 + 15; c0 = target + e, e the toggle error
  target  the search target: the DC toggle point lies between target - 1 and
          target, and the bench cannot say where (the preamp's output, read
          at the sweep's codes in a scratch form of the bench, is moved by the
          later stages' offsets by up to a code), so the quantization is taken
          as uniform over one code about target - 1/2: sigma step/sqrt(12)/gain
  step    the mean DAC step from c0 to T at the discriminator's input (mV)
  gain    the chain's gain at 3.6 fC (mV/fC)
  D       what a pulse needs beyond that DC gap: half a code of quantization
          on average, the hysteresis and the comparator's dynamic term (mV),
          D = Q' * gain - (T - target + 1/2) * step with Q' = Q - 0.025 fC, the
          middle of the staircase's last step; its spread holds the
          quantization's, which is taken out in quadrature
Each term's part of a sample's distance from the mean threshold, to first
order about the means:
    toggle error  (e - mean e) * step/gain
    step          (15 + mean e + 1/2) * (step - mean step)/gain
    D             (D - mean D)/gain    gain    -(mean Q') * (gain - mean gain)/gain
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
            "threshold_fc", "threshold_untrimmed_fc"]
    missing = [k for k in need if k not in vals]
    if missing:
        raise SystemExit(f"trim_spread: {folder} prints no {', '.join(missing)}")
    return vals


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
        t = v["code"]
        q_mid = v["threshold_fc"] - STAIR / 2
        d = q_mid * v["gain_mv_per_fc"] - (t - v["toggle_target"] + 0.5) * v["step_mv"]
        rows.append(dict(n=int(folder.rsplit("_", 1)[1]), code=int(t), target=int(v["toggle_target"]),
                         e=int(v["toggle_error_lsb"]), step=v["step_mv"], gain=v["gain_mv_per_fc"],
                         tia=v["tia_mv_per_fc"], d=d, thr=v["threshold_fc"], qmid=q_mid,
                         unt=v["threshold_untrimmed_fc"]))
    m = {k: mean([r[k] for r in rows]) for k in ("e", "step", "gain", "d", "qmid")}
    terms = {"toggle error": [], "step": [], "D (with quantization)": [], "gain": []}
    for r in rows:
        g = r["gain"]
        terms["toggle error"].append((r["e"] - m["e"]) * m["step"] / g)
        terms["step"].append((N3 + m["e"] + 0.5) * (r["step"] - m["step"]) / g)
        terms["D (with quantization)"].append((r["d"] - m["d"]) / g)
        terms["gain"].append(-m["qmid"] * (g - m["gain"]) / g)
        r["parts"] = {k: terms[k][-1] for k in terms}
    print("| sample | trim code | target | toggle error | step (mV) | gain (mV/fC) | TIA (mV/fC) "
          "| gain stage (x) | D (mV) | threshold (fC) | untrimmed (fC) | largest term (fC) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        big = max(r["parts"].items(), key=lambda kv: abs(kv[1]))
        print(f"| {r['n']} | {r['code']} | {r['target']} | {r['e']:+d} | {r['step']:.3f} "
              f"| {r['gain']:.2f} | {r['tia']:.3f} | {r['gain'] / r['tia']:.3f} | {r['d']:.1f} | {r['thr']:.2f} "
              f"| {r['unt']:.2f} | {big[0]} {big[1]:+.3f} |")
    thr = [r["thr"] for r in rows]
    sq = m["step"] / math.sqrt(12) / m["gain"]
    print()
    print(f"{len(rows)} samples: threshold {min(thr):.2f} to {max(thr):.2f} fC, mean {mean(thr):.3f}, "
          f"sigma {sigma(thr):.3f} fC; untrimmed sigma {sigma([r['unt'] for r in rows]):.3f} fC")
    print(f"means: step {m['step']:.3f} mV, gain {m['gain']:.2f} mV/fC, D {m['d']:.1f} mV "
          f"({m['d'] / m['gain']:.3f} fC), toggle error {m['e']:+.2f}")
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
    sd = sigma(terms["D (with quantization)"])
    print(f"    of which quantization (uniform over one step): {sq:.3f}; D less quantization: "
          f"{math.sqrt(max(0.0, sd * sd - sq * sq)):.3f}")
    print(f"  staircase rounding: {STAIR / math.sqrt(12):.3f} (uniform over {STAIR} fC)")
    total += (STAIR / math.sqrt(12)) ** 2
    print(f"  root sum of squares {math.sqrt(total):.3f} against the samples' {sigma(thr):.3f} "
          "(the terms are taken as independent, which they need not be)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
