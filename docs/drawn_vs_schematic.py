"""Lay the drawn view's figures beside the schematic's, row by row and corner by corner.

    python3 docs/drawn_vs_schematic.py CONFIG DRAWN_VALUES SCHEMATIC_VALUES

CONFIG is a signoff configuration (its rows, with their includes');
DRAWN_VALUES is the spec/values.csv of a `signoff run` that simulates the
drawn cells' extraction (build/signoff/figtoa/spec/values.csv), and
SCHEMATIC_VALUES that of `signoff sim ... --schematic` over the same benches
and corners. For each row and each corner or sample that both hold it prints
the limit, both figures, their difference and the drawn figure's margin to
the nearer limit. Rows or corners that either run lacks are listed as such.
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
    rows, _ = load(conf)
    drawn, sch = read(drawn_path), read(sch_path)
    print("| row | limit | where | drawn (extracted) | schematic | drawn - schematic | drawn's margin |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        wheres = sorted({w for (r, w) in drawn if r == name} | {w for (r, w) in sch if r == name},
                        key=lambda w: (w.split()[0], len(w), w))
        if not wheres:
            print(f"| {name} | {limit(row)} | - | no figure in either run | | | |")
            continue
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
