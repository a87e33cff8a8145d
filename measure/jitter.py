"""Jitter as a .noise estimate: rms noise over the slope at the threshold crossing.

    sigma_v = sqrt( integral of S(f) df )         S: output noise density^2, V^2/Hz
    slope   = dV/dt where V crosses `level` on the named edge
    jitter  = sigma_v / slope

Both are read at the discriminator preamplifier's differential output: the
noise with the preamp balanced at the toggle code, the slope from the 8 fC
transient at the trim code, where the preamp crosses zero.

    python3 -m measure.jitter --noise noise.txt --tran tran.txt --signal vdiff
prints sigma_v_mv, slope_mv_per_ps and jitter_ps.
"""
import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_table


def noise_rms(freq, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency grid, trapezoid rule in f."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.size < 2 or freq.size != density.size:
        raise MeasureError("noise spectrum needs at least two points of frequency and density")
    if np.any(density < 0):
        raise MeasureError("negative noise density: not a density in V/sqrt(Hz)")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def crossing(t, v, level=0.0, edge="rise", after=None):
    """First crossing of `level` on `edge` ('rise' or 'fall') at or after `after`.

    Returns (time, slope) with the slope of the bracketing segment, in the
    units of v per unit of t; the slope is positive on a rise, negative on a fall.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    start = 0 if after is None else int(np.searchsorted(t, after))
    for i in range(max(start, 0), t.size - 1):
        a, b = v[i] - level, v[i + 1] - level
        if edge == "rise" and a < 0 <= b or edge == "fall" and a > 0 >= b:
            frac = a / (a - b)
            tc = t[i] + frac * (t[i + 1] - t[i])
            slope = (v[i + 1] - v[i]) / (t[i + 1] - t[i])
            return float(tc), float(slope)
    raise MeasureError(f"no {edge} crossing of {level} after {after}")


def jitter(sigma_v, slope):
    """sigma_v over |slope|; a zero slope cannot give a jitter."""
    if slope == 0:
        raise MeasureError("zero slope at the crossing")
    return sigma_v / abs(slope)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--noise", required=True, help="wrdata of frequency and onoise_spectrum")
    ap.add_argument("--tran", required=True, help="wrdata of time and the signal")
    ap.add_argument("--signal", default="vdiff", help="column of the transient to cross")
    ap.add_argument("--level", type=float, default=0.0, help="crossing level, V")
    ap.add_argument("--edge", default="rise", choices=["rise", "fall"])
    ap.add_argument("--after", type=float, default=None, help="look for the crossing after this time, s")
    args = ap.parse_args(argv)
    try:
        spec = read_table(args.noise, ["onoise_spectrum"])
        freq = spec[next(iter(spec))]
        sigma = noise_rms(freq, spec["onoise_spectrum"])
        tr = read_table(args.tran, [args.signal])
        time = tr[next(iter(tr))]
        _, slope = crossing(time, tr[args.signal.lower()], args.level, args.edge, args.after)
        jit = jitter(sigma, slope)
    except MeasureError as exc:
        print(f"measure.jitter: error: {exc}", file=sys.stderr)
        return 1
    print(f"sigma_v_mv = {sigma * 1e3:.6g}")
    print(f"slope_mv_per_ps = {abs(slope) * 1e3 / 1e12:.6g}")
    print(f"jitter_ps = {jit * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
