"""Lay the drawn view's figures beside the schematic's, row by row and corner by corner.

    python3 docs/drawn_vs_schematic.py CONFIG DRAWN_VALUES SCHEMATIC_VALUES

CONFIG is a signoff configuration (its rows, with their includes');
DRAWN_VALUES is the spec/values.csv of a `signoff run` that simulates the
drawn cells' extraction (build/signoff/figtoa/spec/values.csv), and
SCHEMATIC_VALUES that of `signoff sim ... --schematic` over the same benches
and corners. For each row and each corner or sample that both hold it prints
the limit, both figures, their difference and the drawn figure's margin to
the nearer limit, at the row's own corners (mismatch samples as one line,
least to greatest: the samples of the two views are different draws) (a schematic run of every bench at
every corner holds more than the rows ask for). Rows or corners that either run lacks are listed as such.
The figures are signoff's; this script only lays them out.
"""
import csv
import sys

sys.path.insert(0, "docs")
from results_table import load, limit  # noqa: E402


def read(path):
    out = {}
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            out[(rec["row"], rec["where"])] = float(rec["value"])
    return out


def margin(row, v):
    ms = []
    if "min" in row:
        ms.append(v - row["min"])
    if "max" in row:
        ms.append(row["max"] - v)
    return min(ms) if ms else None


def main():
    conf, drawn_path, sch_path = sys.argv[1:4]
    rows, corners = load(conf)
    drawn, sch = read(drawn_path), read(sch_path)
    print("| row | limit | where | drawn (extracted) | schematic | drawn - schematic | drawn's margin |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        own = row.get("corners", corners)          # the row's own corners (samples are "tt sample N")
        wheres = sorted({w for (r, w) in drawn if r == name} | {w for (r, w) in sch if r == name},
                        key=lambda w: (w.split()[0], len(w), w))
        wheres = [w for w in wheres if w.split()[0] in own]
        if not wheres and "statistic" in row:
            print(f"| {name} | {limit(row)} | {row['statistic']} over samples | not in values.csv: see the results tables | | | |")
            continue
        if not wheres:
            print(f"| {name} | {limit(row)} | - | no figure in either run | | | |")
            continue
        samples = [w for w in wheres if "sample" in w]
        if samples:                                  # mismatch samples: one line, least to greatest
            a = [drawn[(name, w)] for w in samples if (name, w) in drawn]
            b = [sch[(name, w)] for w in samples if (name, w) in sch]
            fa = f"{min(a):g} to {max(a):g}" if a else "none"
            fb = f"{min(b):g} to {max(b):g}" if b else "none"
            ms = [margin(row, v) for v in a]
            mt = f"{min(ms):.4g}" if a and None not in ms else ""
            print(f"| {name} | {limit(row)} | {samples[0].split()[0]}, {len(samples)} samples | {fa} | {fb} | | {mt} |")
            wheres = [w for w in wheres if w not in samples]
        for w in wheres:
            a, b = drawn.get((name, w)), sch.get((name, w))
            fa = "none" if a is None else f"{a:g}"
            fb = "none" if b is None else f"{b:g}"
            diff = "" if a is None or b is None else f"{a - b:+.4g}"
            m = "" if a is None else margin(row, a)
            mt = "" if m is None or m == "" else f"{m:.4g}"
            print(f"| {name} | {limit(row)} | {w} | {fa} | {fb} | {diff} | {mt} |")


if __name__ == "__main__":
    main()
