"""Write the README's tables of results from `signoff run` reports.

    python3 docs/results_table.py signoff/figtoa.toml [build/signoff/figtoa/report.json]
    python3 docs/results_table.py signoff/figtoa_crossings.toml

For each row of the configuration and of the files it includes, it prints
the limit, the corners, signoff's own words for the figure (worst value and
where), and the status: met, missed (stretch rows: printed, gating nothing),
or pending with the pending list's reason. The report defaults to
build/signoff/NAME/report.json, NAME being the configuration's file name.
The figures are signoff's; this script only lays them out.
"""
import json
import pathlib
import sys
import tomllib


def load(path):
    """The configuration's rows and corners, its includes' first."""
    with open(path, "rb") as fh:
        conf = tomllib.load(fh)
    rows, corners = [], []
    inc = conf.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        r, c = load(sub)
        rows, corners = rows + r, corners + c
    return rows + conf.get("spec", []), corners + [c["name"] for c in conf.get("corner", [])]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    config = sys.argv[1]
    report_path = sys.argv[2] if len(sys.argv) > 2 else f"build/signoff/{pathlib.Path(config).stem}/report.json"
    with open(report_path) as fh:
        report = json.load(fh)
    items = {it["name"]: it for it in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    spec, all_corners = load(config)
    print("| row | limit | corners | figure (signoff's words: worst, where) | status |")
    print("|---|---|---|---|---|")
    for row in spec:
        name = row["name"]
        corners = ", ".join(row.get("corners", all_corners))
        if row.get("samples"):
            corners += f", {row['samples']} mismatch samples"
        it = items.get(name)
        if row.get("stretch"):
            note = next((n for n in notes if n.startswith(f"stretch row {name},")), None)
            text = note.split(": ", 1)[1] if note else "not printed"
            status = "stretch, met" if note and ", met" in note else "stretch, missed (gates nothing)"
        elif it is None:
            text, status = "not in the report", "not run"
        else:
            text = it["text"]
            status = {"pass": "met"}.get(it["status"], it["status"])
            if it.get("pending"):
                status = f"pending: {it['pending']}"
        print(f"| {name} | {limit(row)} | {corners} | {text} | {status} |")
    print()
    print(f"Verdict of that run: {report['verdict']}.")


if __name__ == "__main__":
    main()
