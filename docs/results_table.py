"""Write the README's table of results from a `signoff run` report.

    python3 docs/results_table.py [build/signoff/figtoa/report.json]

For each row of the locked limits (signoff/figtoa.limits.toml) and of the
project's own configuration it prints the limit, the corners, signoff's own
words for the figure (worst value and where), and the status: met, missed
(stretch rows: printed, gating nothing), or pending with the pending list's
reason. The figures are signoff's; this script only lays them out.
"""
import json
import sys
import tomllib

REPORT = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/figtoa/report.json"


def rows(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh).get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def main():
    with open(REPORT) as fh:
        report = json.load(fh)
    items = {it["name"]: it for it in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    spec = rows("signoff/figtoa.limits.toml") + rows("signoff/figtoa.toml")
    print("| row | limit | corners | figure (signoff's words: worst, where) | status |")
    print("|---|---|---|---|---|")
    for row in spec:
        name = row["name"]
        corners = ", ".join(row.get("corners", ["tt", "ss_hot", "ss_cold", "ff_cold"]))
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
