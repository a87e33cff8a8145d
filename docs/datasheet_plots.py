"""Draw the datasheet's transistor-level curves as small PNGs from the benches' own output.

Nothing is simulated here: every point is a figure that signoff or a bench
printed. Inputs (each must be there and parse, or the script stops with a
non-zero exit and names what is missing):

  RUNS (make datasheet-runs, default build/datasheet), each a `signoff sim --out` folder:
    jitter_charge_3p4, jitter_charge_6p
                   jitter at q = 3 (4 at 6 pF) ... 20 fC, cdet = 3.4 and 6 pF -> ds_jitter_charge.png
    jitter_cdet    jitter at cdet = 2 ... 6 pF, 8 fC                   -> ds_jitter_cdet.png
    temp           jitter, threshold, channel at -20 ... 85 C          -> ds_temp.png
    supply         the same at 1.71, 1.80, 1.89 V                       -> ds_supply.png
    power_blocks   signoff/figtoa.toml's bench power_blocks at tt        -> ds_power_blocks.png
  SIGNOFF (a whole `signoff run` of every configuration, default build/signoff):
    figtoa, figtoa_crossings  threshold at the corners and the crossing -> ds_threshold_corners.png
    figtoa (mismatch)         trimmed and untrimmed threshold, 20 samples -> ds_trim_histogram.png
    figtoa (power)            the channel bench's power_mw, against which the blocks' sum is checked
    figtoa_disc, figtoa_dac   drawn area (report.json, CELL.area_um2)  -> ds_area.png
  the cells' netlists (cells/*.spice) for the undrawn blocks' area estimate

The figures come from each folder's spec/values.csv (row, where, value, unit,
netlist); a row's value at each run folder of its bench must be there. The
rows' limits are read from the configurations in signoff/. Each plot's title
gives its corner and signoff's view (values.csv's column netlist; the run's
netlists/ folder says which cells were extracted). The numbers drawn are also
printed as markdown tables.

    python3 docs/datasheet_plots.py --runs build/datasheet --signoff build/signoff --out docs
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIG = dict(figsize=(6.0, 4.0), dpi=100)
BLOCKS = [("bias", "bias"), ("tia", "TIA"), ("gain", "gain stage"), ("dac", "DAC"), ("disc", "discriminator")]
CELLS = {"bias": "figtoa_bias", "tia": "figtoa_tia", "gain": "figtoa_gain", "dac": "figtoa_dac",
         "disc": "figtoa_disc"}
DRAWN = ["disc", "dac"]
# one capacitance each: 3 fC into 6 pF does not fire, so its sweep starts at 4 fC
JITTER_CHARGE = ["jitter_charge_3p4", "jitter_charge_6p"]
# the power by block must add up to the channel bench's power_mw within this
POWER_AGREEMENT = 0.03


class Missing(SystemExit):
    def __init__(self, msg):
        super().__init__(f"datasheet_plots: {msg}")


# ---------------------------------------------------------------- readers
def number(text):
    """A SPICE number with an optional scale suffix (3.4p, 8, 1.8)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise Missing(f"'{text}' is not a number")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def parse_where(where):
    """'tt cdet=3.4p q=20.0' -> ('tt', {'cdet': 3.4e-12, 'q': 20.0}); 'tt sample 3' -> ('tt', {'sample': 3})."""
    parts = where.replace(",", " ").split()
    if not parts:
        raise Missing("an empty 'where' in values.csv")
    corner, at = parts[0], {}
    rest = parts[1:]
    if len(rest) == 2 and rest[0] == "sample":
        return corner, {"sample": int(rest[1])}
    for p in rest:
        if "=" not in p:
            return corner, {"statistic": " ".join(rest)}
        k, v = p.split("=", 1)
        at[k] = number(v)
    return corner, at


def read_values(folder):
    """Rows of FOLDER/spec/values.csv as dicts with corner, at, value (float), unit, netlist."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing")
    with open(path, newline="") as fh:
        rd = csv.reader(fh)
        header = next(rd, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise Missing(f"{path}: header {header}, not row,where,value,unit,netlist")
        rows = []
        for num, r in enumerate(rd, start=2):
            if len(r) != 5:
                raise Missing(f"{path}:{num}: {len(r)} columns")
            try:
                value = float(r[2])
            except ValueError:
                raise Missing(f"{path}:{num}: value '{r[2]}' is not a number") from None
            if not math.isfinite(value):
                raise Missing(f"{path}:{num}: value '{r[2]}' is not finite")
            corner, at = parse_where(r[1])
            rows.append(dict(row=r[0], where=r[1], corner=corner, at=at, value=value, unit=r[3],
                             netlist=r[4]))
    return rows


def row_values(folder, rows, row, bench, corners=None):
    """The row's values, one for each run folder of its bench at the row's corners
    (default: the corners that its values name); a run that gave none is an error."""
    got = [r for r in rows if r["row"] == row]
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise Missing(f"{runs} is missing: no run of bench {bench}")
    if not got:
        raise Missing(f"{folder}/spec/values.csv has no row {row}")
    corners = set(corners or (r["corner"] for r in got))
    missing = corners - {r["corner"] for r in got}
    if missing:
        raise Missing(f"{folder}: row {row} has no value at {', '.join(sorted(missing))}")
    nruns = len([d for d in os.listdir(runs) if os.path.isdir(os.path.join(runs, d))
                 and any(d == c or d.startswith(c + "_") for c in corners)])
    if len(got) != nruns:
        raise Missing(f"{folder}: row {row} has {len(got)} values for {nruns} runs of {bench} at "
                      f"{', '.join(sorted(corners))}: a run gave no figure (see {runs}/*/run.log)")
    return got


def config_tables(config, key):
    """The tables under `key` ([[corner]], [[spec]]) of a configuration and the files it includes."""
    found = []

    def load(path):
        with open(os.path.join(ROOT, path), "rb") as fh:
            data = tomllib.load(fh)
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            load(p)
        found.extend(data.get(key, []))

    load(config)
    return found


def config_corners(config):
    """Names of the [[corner]] tables of a configuration and the files it includes."""
    return [c["name"] for c in config_tables(config, "corner")]


def figures(path):
    """'name = number' lines of a bench's log."""
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing")
    out = {}
    with open(path) as fh:
        for ln in fh:
            m = re.fullmatch(r"([a-z_0-9]+) = ([-+0-9.eE]+)", ln.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def need(figs, names, where):
    missing = [n for n in names if n not in figs]
    if missing:
        raise Missing(f"{where} prints no {', '.join(missing)}")
    return [figs[n] for n in names]


def view(folder, rows):
    """signoff's view of the rows (values.csv's netlist) and the run's extracted cells."""
    nets = sorted({r["netlist"] for r in rows})
    if len(nets) != 1:
        raise Missing(f"{folder}: the rows' netlist column holds {nets}, not one view")
    return nets[0], extracted_cells(folder)


def extracted_cells(folder):
    """The project's cells that the run took from a layout (netlists/CELL.spice, not CELL.schematic.spice)."""
    d = os.path.join(folder, "netlists")
    if not os.path.isdir(d):
        raise Missing(f"{d} is missing")
    names = os.listdir(d)
    ext = sorted(n[:-6] for n in names if n.endswith(".spice") and not n.endswith(".schematic.spice"))
    return [CELLS_SHORT.get(n, n) for n in ext if n.startswith("figtoa_")]


CELLS_SHORT = {v: k for k, v in CELLS.items()}


def caption(netlist, extracted):
    ext = ", ".join(b.upper() if b == "dac" else b for b in extracted) or "none"
    return f"values.csv netlist: {netlist}; extracted (C only): {ext}; others schematic"


def limits(config, row):
    """(min, max) of a row in a configuration and the files it includes (None where absent)."""
    for spec in config_tables(config, "spec"):
        if spec["name"] == row:
            return spec.get("min"), spec.get("max")
    raise Missing(f"{config} has no row {row}")


# ---------------------------------------------------------------- plots
def new_fig(title, note, nrows=1):
    fig, axes = plt.subplots(nrows, 1, sharex=True, **FIG)
    fig.suptitle(title, fontsize=10)
    fig.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=7, color="0.35")
    return fig, axes


def save(fig, out, name, made):
    path = os.path.join(out, name)
    fig.tight_layout(rect=(0, 0.06 if "\n" in fig.texts[0].get_text() else 0.04, 1, 1))
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)
    made.append(path)


def table(title, header, rows):
    print(f"\n{title}\n")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for r in rows:
        print("| " + " | ".join(str(x) for x in r) + " |")


def plot_jitter_charge(runs, out, made):
    curves, views = {}, set()
    for name in JITTER_CHARGE:
        folder = os.path.join(runs, name)
        got = row_values(folder, read_values(folder), "jitter", "jitter")
        net, ext = view(folder, got)
        views.add((net, tuple(ext)))
        if any(r["corner"] != "tt" or set(r["at"]) != {"q", "cdet"} for r in got):
            raise Missing(f"{folder}: jitter rows are not all at tt with q and cdet")
        caps = {r["at"]["cdet"] for r in got}
        if len(caps) != 1 or len(got) < 3:
            raise Missing(f"{folder}: not one capacitance at three or more charges")
        curves[caps.pop()] = [(r["at"]["q"], r["value"]) for r in got]
    if len(views) != 1:
        raise Missing(f"the jitter_charge folders differ in their view: {sorted(views)}")
    net, ext = views.pop()
    _, jmax = limits("signoff/figtoa.toml", "jitter")
    fig, ax = new_fig("ToA jitter against charge (tt, netlist: %s)" % net, caption(net, ext))
    for cdet, pts in sorted(curves.items()):
        pts.sort()
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=4,
                label=f"Cdet = {cdet * 1e12:g} pF, from {pts[0][0]:g} fC")
    ax.plot([8], [jmax], "v", color="C3", ms=7, label=f"limit at 8 fC, 3.4 pF: {jmax:g} ps")
    ax.set_xscale("log")
    qs = sorted({p[0] for v in curves.values() for p in v})
    ax.set_xticks(qs)
    ax.set_xticklabels([f"{q:g}" for q in qs])
    ax.minorticks_off()
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("jitter, .noise estimate (ps rms)")
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "ds_jitter_charge.png", made)
    caps = sorted(curves)
    table("Jitter (ps) against charge, tt", ["charge (fC)"] + [f"{c * 1e12:g} pF" for c in caps],
          [[f"{q:g}"] + [f"{dict(curves[c])[q]:.2f}" if q in dict(curves[c]) else "not swept" for c in caps]
           for q in qs])


def plot_jitter_cdet(runs, out, made):
    folder = os.path.join(runs, "jitter_cdet")
    rows = read_values(folder)
    got = row_values(folder, rows, "jitter", "jitter")
    net, ext = view(folder, got)
    if any(r["corner"] != "tt" or set(r["at"]) != {"cdet"} for r in got):
        raise Missing(f"{folder}: jitter rows are not all at tt with cdet alone (q at the deck's 8 fC)")
    pts = sorted((r["at"]["cdet"] * 1e12, r["value"]) for r in got)
    if len(pts) < 3:
        raise Missing(f"{folder}: fewer than three capacitances")
    _, jmax = limits("signoff/figtoa.toml", "jitter")
    fig, ax = new_fig("ToA jitter against sensor capacitance, 8 fC (tt, netlist: %s)" % net, caption(net, ext))
    ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=4, label="8 fC")
    ax.plot([3.4], [jmax], "v", color="C3", ms=7, label=f"limit at 8 fC, 3.4 pF: {jmax:g} ps")
    ax.set_xlabel("sensor capacitance Cdet (pF)")
    ax.set_ylabel("jitter, .noise estimate (ps rms)")
    ax.set_xticks([p[0] for p in pts])
    ax.set_ylim(0, 1.12 * max([p[1] for p in pts] + [jmax]))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "ds_jitter_cdet.png", made)
    table("Jitter (ps) against capacitance, 8 fC, tt", ["Cdet (pF)", "jitter (ps)"],
          [[f"{c:g}", f"{j:.2f}"] for c, j in pts])


def plot_sweep(runs, out, made, name, key, xlabel, title, png):
    """Jitter, threshold and power against one --at variable (temp or vdd) at tt."""
    folder = os.path.join(runs, name)
    rows = read_values(folder)
    series = [("jitter", "jitter", "jitter (ps rms)"), ("threshold", "threshold", "threshold (fC)"),
              ("power", "channel", "power (mW)")]
    data, nets = [], []
    for row, bench, label in series:
        got = row_values(folder, rows, row, bench)
        if any(r["corner"] != "tt" or set(r["at"]) != {key} for r in got):
            raise Missing(f"{folder}: {row} rows are not all at tt with {key} alone")
        nets.extend(got)
        data.append((row, label, sorted((r["at"][key], r["value"]) for r in got)))
    xs = [p[0] for p in data[0][2]]
    if len(xs) < 3 or any([p[0] for p in d[2]] != xs for d in data):
        raise Missing(f"{folder}: the three rows are not at the same three or more {key} values")
    net, ext = view(folder, nets)
    fig, axes = new_fig(f"{title} (tt process, netlist: {net})",
                        caption(net, ext) + "; dotted: the rows' limits", nrows=3)
    for ax, (row, label, pts) in zip(axes, data):
        ax.plot(xs, [p[1] for p in pts], "o-", ms=4)
        lo, hi = limits("signoff/figtoa.toml", row)
        for lim in (lo, hi):
            if lim is not None:
                ax.axhline(lim, color="C3", ls=":", lw=1)
        ys = [p[1] for p in pts] + [v for v in (lo, hi) if v is not None]
        pad = 0.1 * (max(ys) - min(ys) or 1)
        ax.set_ylim(min(ys) - pad, max(ys) + pad)
        ax.set_ylabel(label, fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(alpha=0.3)
    axes[-1].set_xticks(xs)
    axes[-1].set_xlabel(xlabel)
    save(fig, out, png, made)
    table(f"{title}, tt process", [xlabel] + [d[1] for d in data],
          [[f"{x:g}"] + [f"{d[2][i][1]:g}" for d in data] for i, x in enumerate(xs)])


def plot_threshold_corners(signoff, out, made):
    main = os.path.join(signoff, "figtoa")
    cross = os.path.join(signoff, "figtoa_crossings")
    a = row_values(main, read_values(main), "threshold", "threshold", config_corners("signoff/figtoa.toml"))
    b = row_values(cross, read_values(cross), "threshold_crossed", "threshold",
                   config_corners("signoff/figtoa_crossings.toml"))
    na, ea = view(main, a)
    nb, eb = view(cross, b)
    if (na, ea) != (nb, eb):
        raise Missing(f"{main} and {cross} differ in their view: {na} {ea} against {nb} {eb}")
    lo, hi = limits("signoff/figtoa.toml", "threshold")
    mlo, mhi = limits("signoff/figtoa.toml", "threshold_margin")
    pts = [(r["corner"], r["value"], "C0") for r in a] + [(r["corner"], r["value"], "C1") for r in b]
    fig, ax = new_fig(f"Trimmed threshold over the corners (netlist: {na})", caption(na, ea))
    ax.bar(range(len(pts)), [p[1] for p in pts], color=[p[2] for p in pts], width=0.6)
    for i, p in enumerate(pts):
        ax.text(i, p[1] + 0.05, f"{p[1]:.2f}", ha="center", fontsize=8)
    ax.axhspan(lo, hi, color="C2", alpha=0.08, label=f"row threshold: {lo:g} to {hi:g} fC")
    ax.axhline(mlo, color="C3", ls=":", lw=1, label=f"row threshold_margin: {mlo:g} to {mhi:g} fC")
    ax.axhline(mhi, color="C3", ls=":", lw=1)
    ax.set_xticks(range(len(pts)))
    ax.set_xticklabels([p[0] for p in pts], fontsize=8)
    ax.set_ylim(0, hi + 0.6)
    ax.set_ylabel("threshold (fC)")
    ax.set_xlabel("corner (blue: figtoa.toml; orange: worst crossing, figtoa_crossings.toml)", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    save(fig, out, "ds_threshold_corners.png", made)
    table("Trimmed threshold over the corners", ["corner", "threshold (fC)"], [[p[0], f"{p[1]:g}"] for p in pts])


def plot_trim_histogram(signoff, out, made):
    main = os.path.join(signoff, "figtoa")
    got = row_values(main, read_values(main), "threshold_mismatch", "mismatch")
    net, ext = view(main, got)
    trimmed, untrimmed = [], []
    for r in sorted(got, key=lambda r: r["at"].get("sample", 0)):
        n = r["at"].get("sample")
        if n is None:
            raise Missing(f"{main}: threshold_mismatch at '{r['where']}' is not a sample")
        post = os.path.join(main, "spec", "mismatch", f"{r['corner']}_sample_{n}", "post.log")
        (thr, unt) = need(figures(post), ["threshold_fc", "threshold_untrimmed_fc"], post)
        if abs(thr - r["value"]) > 1e-9:
            raise Missing(f"{post}: threshold_fc {thr} against values.csv's {r['value']}")
        trimmed.append(thr)
        untrimmed.append(unt)
    lo, hi = limits("signoff/figtoa.toml", "threshold_mismatch")

    def stats(xs):
        m = sum(xs) / len(xs)
        return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))

    mt, st = stats(trimmed)
    mu, su = stats(untrimmed)
    fig, axes = new_fig(f"Threshold over {len(trimmed)} mismatch samples (tt, netlist: {net})",
                        caption(net, ext), nrows=2)
    # bins of the mismatch bench's staircases: 0.1 fC untrimmed, 0.05 fC trimmed
    for ax, xs, step, color, label in (
            (axes[0], untrimmed, 0.1, "0.5", f"untrimmed (code 39): mean {mu:.2f}, sigma {su:.3f} fC"),
            (axes[1], trimmed, 0.05, "C0", f"trimmed (search): mean {mt:.2f}, sigma {st:.3f} fC")):
        edges = [round(1.8 + step * (k - 0.5), 4) for k in range(int(round(2.4 / step)) + 2)]
        ax.hist(xs, bins=edges, color=color, rwidth=0.85, label=label)
        ax.axvline(lo, color="C3", ls=":", lw=1, label=f"row threshold_mismatch: {lo:g} to {hi:g} fC")
        ax.axvline(hi, color="C3", ls=":", lw=1)
        ax.set_ylabel("samples", fontsize=8)
        ax.yaxis.get_major_locator().set_params(integer=True)
        ax.legend(fontsize=7, loc="upper left")
        ax.grid(axis="y", alpha=0.3)
    axes[1].set_xlim(min(untrimmed + [lo]) - 0.2, max(untrimmed + [hi]) + 0.2)
    axes[1].set_xlabel("threshold (fC): least charge that fires")
    save(fig, out, "ds_trim_histogram.png", made)
    table(f"Threshold over {len(trimmed)} mismatch samples, tt", ["sample", "trimmed (fC)", "untrimmed (fC)"],
          [[i + 1, f"{t:g}", f"{u:g}"] for i, (t, u) in enumerate(zip(trimmed, untrimmed))])


def plot_power_blocks(runs, signoff, out, made):
    folder = os.path.join(runs, "power_blocks")
    run = os.path.join(folder, "spec", "power_blocks", "tt")
    post = figures(os.path.join(run, "post.log"))
    names = [f"power_{b}_mw" for b, _ in BLOCKS] + ["power_ip_mw", "power_other_mw", "power_total_mw"]
    vals = dict(zip(names, need(post, names, os.path.join(run, "post.log"))))
    (deck_mw, code) = need(figures(os.path.join(run, "run.log")), ["power_mw", "code_op"],
                           os.path.join(run, "run.log"))
    main = os.path.join(signoff, "figtoa")
    ch = [r for r in row_values(main, read_values(main), "power", "channel") if r["corner"] == "tt"]
    if len(ch) != 1:
        raise Missing(f"{main}: no single power value at tt")
    channel = ch[0]["value"]
    ip = vals["power_ip_mw"]
    if abs(vals["power_total_mw"] - deck_mw) > 1e-3 * deck_mw:
        raise Missing(f"{run}: the blocks add up to {vals['power_total_mw']} mW, the deck's supply gives {deck_mw}")
    if abs(ip - channel) > POWER_AGREEMENT * channel:
        raise Missing(f"power by block: {ip:.4g} mW against the channel bench's {channel:.4g} mW "
                      f"(more than {POWER_AGREEMENT:.0%} apart)")
    ext = extracted_cells(folder)
    net = "schematic" if len(ext) < len(CELLS) else "extracted"   # signoff's rule: any schematic cell
    fig, ax = new_fig(f"Supply power by block (tt, netlist: {net})",
                      caption(net, ext).replace("values.csv netlist", "view") +
                      f"; op at trim code {code:g}, no charge")
    ys = [vals[f"power_{b}_mw"] for b, _ in BLOCKS]
    ax.barh(range(len(BLOCKS)), ys, color="C0", height=0.6)
    for i, y in enumerate(ys):
        ax.text(y + 0.03, i, f"{y:.3f} mW ({100 * y / ip:.1f} %)", va="center", fontsize=8)
    ax.set_yticks(range(len(BLOCKS)))
    ax.set_yticklabels([lab for _, lab in BLOCKS], fontsize=9)
    ax.invert_yaxis()
    ax.set_xlim(0, max(ys) * 1.45)
    ax.set_xlabel(f"power from the 1.8 V supply (mW); total {ip:.3f} mW, "
                  f"channel bench {channel:.3f} mW", fontsize=8)
    ax.grid(axis="x", alpha=0.3)
    save(fig, out, "ds_power_blocks.png", made)
    table("Supply power by block, tt (operating point at the trim code)", ["block", "power (mW)", "share"],
          [[lab, f"{vals[f'power_{b}_mw']:.4f}", f"{100 * vals[f'power_{b}_mw'] / ip:.1f} %"] for b, lab in BLOCKS]
          + [["total (IP)", f"{ip:.4f}", "100 %"], ["channel bench power_mw (signoff)", f"{channel:.4f}",
                                                     f"{100 * (ip / channel - 1):+.2f} %"]])


# ---------------------------------------------------------------- area
def _spice_lines(path):
    out = []
    with open(path) as fh:
        for ln in fh.read().splitlines():
            s = ln.strip()
            if not s or s.startswith("*"):
                continue
            s = re.split(r"\s\$\s|\s\$$", s)[0].strip()
            if s.startswith("+"):
                out[-1] += " " + s[1:]
            else:
                out.append(s)
    return out


def read_subckts(paths):
    subs = {}
    cur = None
    for path in paths:
        for s in _spice_lines(path):
            t = s.lower().replace(" = ", "=").split()
            if t[0] == ".subckt":
                cur = (t[1], dict(x.split("=", 1) for x in t[2:] if "=" in x), [])
            elif t[0] == ".ends":
                subs[cur[0]] = cur
                cur = None
            elif cur is not None and not t[0].startswith("."):
                cur[2].append(t)
    return subs


def _eval(text, params):
    expr = text.strip("{}'\"")
    if not re.fullmatch(r"[-+*/(). 0-9a-z_e]+", expr):
        raise Missing(f"cannot evaluate '{text}'")
    try:
        return float(eval(expr, {"__builtins__": {}}, dict(params)))  # noqa: S307 (netlist arithmetic)
    except Exception:
        raise Missing(f"cannot evaluate '{text}' with {sorted(params)}") from None


def device_area(subs, name, params=None):
    """{'fet': sum m*W*L, 'res': sum of poly resistor bodies w*l, 'mim': sum of MIM w*l} in um2."""
    if name not in subs:
        raise Missing(f"no .subckt {name} in cells/")
    _, defaults, body = subs[name]
    p = {k: _eval(v, {}) for k, v in defaults.items()}
    p.update(params or {})
    acc = {"fet": 0.0, "res": 0.0, "mim": 0.0}
    for t in body:
        if t[0][0] != "x":
            continue                                  # C and D elements: estimated parasitics
        plain = [x for x in t[1:] if "=" not in x]
        kv = dict(x.split("=", 1) for x in t[1:] if "=" in x)
        model = plain[-1]

        def g(k, d=None):
            if k in kv:
                return _eval(kv[k], p)
            if d is None:
                raise Missing(f"{name}: {t[0]} has no {k}")
            return d
        if re.match(r"sky130_fd_pr__[np]fet_", model):
            acc["fet"] += g("m", 1.0) * g("w") * g("l")
        elif re.match(r"sky130_fd_pr__res_x?high_po", model):
            acc["res"] += g("mult", 1.0) * g("w") * g("l")
        elif model.startswith("sky130_fd_pr__cap_mim"):
            acc["mim"] += g("m", 1.0) * g("w") * g("l")
        elif model in subs:
            sub = device_area(subs, model)
            for k in acc:
                acc[k] += g("m", 1.0) * sub[k]
        else:
            raise Missing(f"{name}: {t[0]} is a {model}, which the area estimate does not know")
    return acc


def plot_area(signoff, out, made):
    subs = read_subckts([os.path.join(ROOT, "cells", f"{b}.spice") for b in CELLS])
    dev = {b: device_area(subs, CELLS[b]) for b in CELLS}
    drawn = {}
    for b in DRAWN:
        rep = os.path.join(signoff, CELLS[b], "report.json")
        if not os.path.isfile(rep):
            raise Missing(f"{rep} is missing")
        with open(rep) as fh:
            figs = json.load(fh).get("figures", {})
        key = f"{CELLS[b]}.area_um2"
        if not isinstance(figs.get(key), (int, float)):
            raise Missing(f"{rep} has no figure {key}")
        drawn[b] = float(figs[key])
    # the layout factor: drawn area less its MIM over the devices' W*L and resistor bodies
    k = {b: (drawn[b] - dev[b]["mim"]) / (dev[b]["fet"] + dev[b]["res"]) for b in DRAWN}
    k_pool = (sum(drawn[b] - dev[b]["mim"] for b in DRAWN) /
              sum(dev[b]["fet"] + dev[b]["res"] for b in DRAWN))
    k_lo, k_hi = min(k.values()), max(k.values())
    est = {}
    for b in CELLS:
        if b in DRAWN:
            continue
        core = dev[b]["fet"] + dev[b]["res"]
        est[b] = (k_pool * core + dev[b]["mim"], k_lo * core + dev[b]["mim"], k_hi * core + dev[b]["mim"])
    lo_b, hi_b = min(k, key=k.get), max(k, key=k.get)
    fig, ax = new_fig("Area by block (drawn: signoff's CELL.area_um2; others: estimate)",
                      "estimate = k x (sum m*W*L + poly resistor bodies w*l) + MIM w*l, from cells/*.spice\n"
                      f"k = {k_pool:.2f}: (drawn - MIM) / (W*L + R) of disc and DAC pooled; whiskers k = "
                      f"{k[lo_b]:.2f} ({lo_b}) to {k[hi_b]:.2f} ({hi_b})")
    order = [b for b, _ in BLOCKS]
    labels = dict(BLOCKS)
    for i, b in enumerate(order):
        if b in drawn:
            ax.barh(i, drawn[b] / 1e3, color="C0", height=0.6)
            ax.text(drawn[b] / 1e3 + 1, i, f"{drawn[b]:,.0f} um2 drawn", va="center", fontsize=8)
        else:
            mid, lo, hi = est[b]
            ax.barh(i, mid / 1e3, color="white", edgecolor="C1", hatch="//", height=0.6)
            ax.errorbar(mid / 1e3, i, xerr=[[(mid - lo) / 1e3], [(hi - mid) / 1e3]], color="C1", capsize=3)
            ax.text(hi / 1e3 + 1, i, f"~{mid:,.0f} um2 est. (MIM {dev[b]['mim']:,.0f})", va="center", fontsize=8)
    ax.set_yticks(range(len(order)))
    ax.set_yticklabels([labels[b] for b in order], fontsize=9)
    ax.invert_yaxis()
    ax.set_xlim(0, max(max(drawn.values()), max(e[2] for e in est.values())) / 1e3 * 1.75)
    ax.set_xlabel("area (1000 um2)")
    ax.grid(axis="x", alpha=0.3)
    save(fig, out, "ds_area.png", made)
    rows = []
    for b in order:
        d = dev[b]
        area = (f"{drawn[b]:,.0f} (drawn)" if b in drawn else
                f"{est[b][0]:,.0f} (estimate; {est[b][1]:,.0f} to {est[b][2]:,.0f})")
        ratio = f"{k[b]:.2f}" if b in drawn else ""
        rows.append([labels[b], f"{d['fet']:,.0f}", f"{d['res']:,.0f}", f"{d['mim']:,.0f}", area, ratio])
    table(f"Area by block (um2); layout factor k = {k_pool:.2f} pooled over the drawn blocks",
          ["block", "sum m*W*L", "resistor bodies w*l", "MIM w*l", "area", "k = (drawn - MIM) / (W*L + R)"], rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default="build/datasheet", help="folder of make datasheet-runs' sweeps")
    ap.add_argument("--signoff", default="build/signoff", help="folder of a whole signoff run")
    ap.add_argument("--out", default="docs", help="where the PNGs go")
    args = ap.parse_args(argv)
    plt.rcParams.update({"font.size": 9})
    os.makedirs(args.out, exist_ok=True)
    made = []
    plot_jitter_charge(args.runs, args.out, made)
    plot_jitter_cdet(args.runs, args.out, made)
    plot_sweep(args.runs, args.out, made, "temp", "temp", "temperature (C)",
               "Jitter, threshold and power against temperature", "ds_temp.png")
    plot_sweep(args.runs, args.out, made, "supply", "vdd", "supply (V)",
               "Jitter, threshold and power against supply", "ds_supply.png")
    plot_threshold_corners(args.signoff, args.out, made)
    plot_trim_histogram(args.signoff, args.out, made)
    plot_power_blocks(args.runs, args.signoff, args.out, made)
    plot_area(args.signoff, args.out, made)
    print()
    for p in made:
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
