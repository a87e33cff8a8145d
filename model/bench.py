"""figtoa model bench: block simulations -> the model's parameters -> the model
in Icarus -> its ToA over 6 to 20 fC against the transistors' at the same corner.

signoff runs it as a command bench at each corner that a row asks for (the
row model_agreement: tt), with SIGNOFF_HEADER (models, temperature, supply)
and SIGNOFF_NETLIST (the blocks, as signoff/figtoa.toml lists them) set, in
SIGNOFF_DIR. Three decks of benches/model/, each through that header and
netlist:
  chain.sp  the whole IP on its baseline: the DAC's transfer at the
            discriminator's input (gout - ref) at every code, the chain's
            response to 1 fC (linear) and to 30 fC (compressed) at the trim
            code, and the .noise of gout - ref at the toggle code
  disc.sp   figtoa_bias and copies of figtoa_disc, inputs as the channel
            presents them: trip points on a slow triangle, and the delay
            against overdrive on the model chain's own pulses for six charges,
            chosen so that their peaks stand 30 to 480 mV above the trim
            code's threshold (so a chain of other gain still gets them)
  toa.sp    the whole IP at the trim code: the transistors' ToA and ToT at 6,
            8, 10, 12, 15 and 20 fC, the figures the model is compared with
Fits (each against one block simulation, none against toa.sp):
  chain  gain, TAU_A, TAU_B, T_D: least squares of the model's response to
         1 fC against the transistors', up to just past the peak; V_C: the
         same on the 30 fC response's leading edge (up to half its peak);
         the peaking time from the pulse's start, the transistors' and the
         model's, is printed (peaking_time_ns, model_peaking_time_ns)
  DAC    PEDESTAL, STEP: a straight line through gout - ref over codes 0..63
  disc   V_UP, V_DN: the triangle's trip points (offset_mv, their mean, and
         hysteresis_mv are printed); K_ON, T_ON: least squares of
         the model's decision rule on the pulses at the discriminator's pins
         against its measured delays; T_OFF: the mean falling delay
  noise  NOISE_MV: .noise of gout - ref at the toggle code, 10 kHz to 20 GHz
Then the model (model/figtoa_model.sv, with model/figtoa_model_tb.sv) runs in
Icarus at the trim code with those parameters, and the bench prints
toa_error_ps, the largest |model - transistors| of ToA over 6 to 20 fC, with
every parameter, both ToAs and ToTs, the model's effective threshold
(threshold_fc, the least charge that fires at the trim code), the model's
jitter at 8 fC (its seeded noise, 100 pulses), and params_drift_pct, the
largest change of a parameter against the committed set of the corner
(model/params/<corner>.txt, made by `make model-params`), which the logic's
bench reads: a set made before a circuit change shows here. It writes params.txt and model_curves.csv (charge,
model ToA and ToT, 3 to 100 fC) into SIGNOFF_DIR.
Exits non-zero when a simulation fails or a figure can't be read.

    python3 model/bench.py [--keep-going]
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DT = 0.002                      # ns: the model's fine step (figtoa_model.sv DT_FINE)
TOA_CHARGES = [6, 8, 10, 12, 15, 20]       # toa.sp's charges, fC
DISC_OVERDRIVES = [30, 80, 150, 240, 350, 480]   # mV: the disc bench's pulses, their peaks above the baseline's distance to ref
N3 = 15                         # the logic's trim, codes above the toggle code


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- ngspice

def kit_cell(name):
    """The subcircuit `name` from the kit's standard-cell SPICE (sky130_fd_sc_hd)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    out, keep = [], False
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt " + name + " "):
                keep = True
            if keep:
                out.append(line)
                if line.lower().startswith(".ends"):
                    return "".join(out)
    raise BenchError(f"{name} is not in {path}")


def expand_root(text):
    """text with each `.include $ROOT/FILE` line replaced by that file's own
    lines, expanded the same way, and every other $ROOT by the project's root:
    ngspice reads an included file as it is, so a $ROOT inside one (a d_cosim
    image's path) would reach it unexpanded."""
    out = []
    for line in text.split("\n"):
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            with open(os.path.join(ROOT, m.group(1))) as f:
                out.append(expand_root(f.read().rstrip("\n")))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out)


def run_deck(deck, workdir, extra=None, folder=os.path.join("benches", "model")):
    """Write deck (FOLDER/NAME, FOLDER relative to the project's root) into
    workdir behind signoff's header and netlist, run ngspice in batch mode
    there, and return its log's text."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    with open(os.path.join(ROOT, folder, deck)) as f:
        lines = f.read().splitlines()
    title, body = lines[0], expand_root("\n".join(lines[1:]))
    name = os.path.splitext(deck)[0]
    with open(os.path.join(workdir, "kitcells.spice"), "w") as f:
        f.write(kit_cell("sky130_fd_sc_hd__buf_1"))
    for fname, text in (extra or {}).items():
        with open(os.path.join(workdir, fname), "w") as f:
            f.write(text)
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n.include kitcells.spice\n{body}\n")
    log = os.path.join(workdir, name + ".log")
    # stderr apart: its notes would otherwise break the lines of stdout
    with open(log, "w") as lf, open(os.path.join(workdir, name + ".err"), "w") as ef:
        rc = subprocess.call(["ngspice", "-b", name + ".sp"], cwd=workdir, stdout=lf, stderr=ef)
    text = open(log).read()
    if rc != 0:
        raise BenchError(f"ngspice {deck} exited with {rc} (see {log})")
    return text


def grab(text, pattern, what):
    m = re.findall(pattern, text, re.M)
    if not m:
        raise BenchError(f"no {what} in the log")
    return m


# ---------------------------------------------------------------- the model's equations, as figtoa_model.sv

def sensor(t, q, t_d):
    """The sensor's trapezoid (uA) for q fC arriving at 0, delayed by t_d (ns)."""
    x = t - t_d
    return q * np.clip(np.minimum(x / 0.2, (1.2 - x) / 0.2), 0.0, 1.0)


def chain(q, p, t):
    """The model chain's output (mV) on the grid t (ns, step DT), input at mid-step."""
    g, ta, tb, td, vc = p
    fa, fb = math.exp(-DT / ta), math.exp(-DT / tb)
    x = g * sensor(t - 0.5 * DT, q, td)
    a1 = a2 = b1 = b2 = 0.0
    out = np.empty_like(t)
    for i, u in enumerate(x):
        a1 = u + (a1 - u) * fa
        a2 = a1 + (a2 - a1) * fa
        c = a2 / (1.0 + a2 / vc) if vc > 0 else a2
        b1 = c + (b1 - c) * fb
        b2 = b1 + (b2 - b1) * fb
        out[i] = b2
    return out


def decide(t, u, v_up, k_on):
    """The model's decision time on the waveform u (mV) at the pins: the area of
    u - V_UP since it crossed V_UP reaches K_ON. None if it never does."""
    area, armed = 0.0, False
    for i in range(1, len(t)):
        h = t[i] - t[i - 1]
        if not armed and u[i] > v_up:
            armed, area = True, 0.0
        if armed:
            area += (u[i] - v_up) * h
            if area >= k_on:
                return t[i]
    return None


def charge_for_peak(peak_mv, p):
    """The charge (fC) whose model pulse peaks at peak_mv, by bisection from
    0.1 to 100 fC (100 if even that falls short: a compressed chain)."""
    t = np.arange(0.0, 8.0, DT)
    lo, hi = 0.1, 100.0
    if chain(hi, p, t).max() <= peak_mv:
        return hi
    for _ in range(30):
        mid = 0.5 * (lo + hi)
        if chain(mid, p, t).max() < peak_mv:
            lo = mid
        else:
            hi = mid
    return hi


def nelder_mead(f, x0, steps, iters):
    pts = [np.array(x0, float)]
    for i in range(len(x0)):
        y = np.array(x0, float)
        y[i] += steps[i]
        pts.append(y)
    fs = [f(p) for p in pts]
    for _ in range(iters):
        order = np.argsort(fs)
        pts, fs = [pts[i] for i in order], [fs[i] for i in order]
        c = np.mean(pts[:-1], axis=0)
        r = c + (c - pts[-1])
        fr = f(r)
        if fr < fs[0]:
            e = c + 2 * (c - pts[-1])
            fe = f(e)
            pts[-1], fs[-1] = (e, fe) if fe < fr else (r, fr)
        elif fr < fs[-2]:
            pts[-1], fs[-1] = r, fr
        else:
            k = c + 0.5 * (pts[-1] - c)
            fk = f(k)
            if fk < fs[-1]:
                pts[-1], fs[-1] = k, fk
            else:
                pts = [pts[0] + 0.5 * (p - pts[0]) for p in pts]
                fs = [f(p) for p in pts]
    i = int(np.argmin(fs))
    return pts[i], fs[i]


def wrap(line, width=8):
    """A long source line as SPICE continuation lines of `width` PWL points."""
    if "PWL(" not in line:
        return line
    head, rest = line.split("PWL(", 1)
    items = rest.rstrip(")").split()
    rows = [" ".join(items[i:i + 2 * width]) for i in range(0, len(items), 2 * width)]
    return head + "PWL(" + "\n+ ".join(rows) + ")"


# ---------------------------------------------------------------- fits

def load_record(path, t0=1.0):
    """A wrdata record (time s, value V) as (time ns from the pulse, mV off its start)."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 100:
        raise BenchError(f"{path} holds no record")
    return a[:, 0] * 1e9 - t0, (a[:, -1] - a[0, -1]) * 1e3


def fit_chain(small, big):
    t = np.arange(0.0, 8.0, DT)
    ts, vs = small
    tb_, vb = big
    vs_i = np.interp(t, ts, vs)
    pk = int(np.argmax(vs_i))
    sel = t < t[pk] + 0.4                       # the rising edge up to just past the peak

    def cost(x):
        g, ta, tb, td = x
        if ta <= 0.02 or tb <= 0.02 or g <= 0:
            return 1e9
        return float(np.sqrt(np.mean((chain(1.0, (g, ta, tb, td, 0.0), t)[sel] - vs_i[sel]) ** 2)))

    x, rms = nelder_mead(cost, [60.0, 0.35, 0.35, 0.1], [10.0, 0.1, 0.08, 0.05], 220)
    g, ta, tb, td = x
    vb_i = np.interp(t, tb_, vb)
    lead = (t < t[int(np.argmax(vb_i))]) & (vb_i < 0.5 * vb_i.max())   # the 30 fC leading edge, up to half its peak
    best = None
    for vc in np.geomspace(100.0, 20000.0, 40):
        m = chain(30.0, (g, ta, tb, td, vc), t)
        c = float(np.sqrt(np.mean((m[lead] - vb_i[lead]) ** 2)))
        if best is None or c < best[0]:
            best = (c, vc)
    lo, hi = best[1] / 1.15, best[1] * 1.15      # refine
    for vc in np.linspace(lo, hi, 15):
        m = chain(30.0, (g, ta, tb, td, vc), t)
        c = float(np.sqrt(np.mean((m[lead] - vb_i[lead]) ** 2)))
        if c < best[0]:
            best = (c, vc)
    return dict(gain_mv_per_ua=g, tau_a_ns=ta, tau_b_ns=tb, t_d_ns=td, v_c_mv=best[1],
                fit_rms_1fc_mv=rms, fit_rms_30fc_mv=best[0], peak_1fc_mv=float(vs_i.max()))


def fit_disc(pulses, records, v_up):
    """K_ON and T_ON: measured delays (hit rising less the pins' crossing of V_UP)
    against the decision rule on each pulse's record at the pins."""
    meas = [p["t_hit"] - p["t_up"] for p in pulses]

    def predicted(k_on):
        out = []
        for p, (t, u) in zip(pulses, records):
            d = decide(t, u, v_up, k_on)
            if d is None:
                return None
            out.append(d - p["t_up"])
        return out

    best = None
    for k_on in np.concatenate([np.linspace(0.0, 2.0, 21), np.linspace(2.2, 30.0, 40)]):
        pr = predicted(k_on)
        if pr is None:
            continue
        t_on = float(np.mean(np.array(meas) - np.array(pr)))
        if t_on < 0:
            continue
        rms = float(np.sqrt(np.mean((np.array(meas) - np.array(pr) - t_on) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, k_on, t_on)
    if best is None:
        raise BenchError("no decision area fits the discriminator's delays")
    return best


def drift(fig, names, corner):
    """The largest change of a parameter against the committed set of this
    corner (model/params/<corner>.txt, which the logic's bench reads), in % of
    the committed value; the trip points in % of one DAC step."""
    path = os.path.join(ROOT, "model", "params", corner + ".txt")
    if not os.path.isfile(path):
        # printed as missing: the row that reads the figure then fails
        print(f"note: no committed parameter set {path} (make model-params): no params_drift_pct", file=sys.stderr)
        return None
    old = {}
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        k, v = line.split()
        old[k] = float(v)
    worst = 0.0
    for n in names:
        if n not in old:
            raise BenchError(f"{path} has no {n}")
        scale = fig["step_mv"] if n in ("v_up_mv", "v_dn_mv") else abs(old[n])
        worst = max(worst, 100.0 * abs(fig[n] - old[n]) / max(scale, 1e-12))
    return worst


# ---------------------------------------------------------------- the bench

def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    os.makedirs(work, exist_ok=True)
    fig = {}

    # ---- 1. chain.sp: DAC transfer, responses, noise
    log = run_deck("chain.sp", work)
    dac = np.array([[float(x) for x in m] for m in grab(log, r"^dac (\S+) (\S+) (\S+) (\S+)\s*$", "DAC transfer")])
    if dac.shape[0] != 64:
        raise BenchError(f"the DAC transfer has {dac.shape[0]} codes, not 64")
    c0 = int(float(grab(log, r"^toggle_code_dc = (\S+)", "toggle_code_dc")[0]))
    code_trim = int(float(grab(log, r"^code_trim = (\S+)", "code_trim")[0]))
    noise_mv = float(grab(log, r"^noise_total_mv = (\S+)", "noise_total_mv")[0])
    lv_g, lv_r = (float(x) for x in grab(log, r"^levels (\S+) (\S+)", "levels")[0])
    codes, vd = dac[:, 0], dac[:, 1]
    step, ped = np.polyfit(codes, vd, 1)
    fig.update(pedestal_mv=ped, step_mv=-step, dac_inl_lsb=float(np.max(np.abs(vd - (ped + step * codes))) / -step),
               noise_mv=noise_mv, toggle_code_dc=c0, code_trim=code_trim)
    small = load_record(os.path.join(work, "chain.txt"))
    big = load_record(os.path.join(work, "chain_big.txt"))
    fig.update(fit_chain(small, big))
    p_chain = (fig["gain_mv_per_ua"], fig["tau_a_ns"], fig["tau_b_ns"], fig["t_d_ns"], fig["v_c_mv"])
    # peaking time from the pulse's start, the transistors' (1 fC record) and the model's
    tpk = np.arange(0.0, 8.0, DT)
    fig["peaking_time_ns"] = float(small[0][int(np.argmax(small[1]))])
    fig["model_peaking_time_ns"] = float(tpk[int(np.argmax(chain(1.0, p_chain, tpk)))])
    u_base = float(vd[code_trim])            # gout - ref on the trim code's baseline, mV

    # ---- 2. disc.sp: trip points and delays on the model chain's pulses
    tg = np.arange(0.0, 12.0, DT)
    pwl = [f".param vref={lv_r:.6f} vbase={u_base * 1e-3:.6f}"]
    tri = [(0, -10), (50, -10), (70, -3), (445, 4.5), (465, 10), (485, 10), (505, 4.5), (880, -3), (900, -10)]
    pwl.append("Vt vt 0 PWL(" + " ".join(f"{t}n {lv_r + v * 1e-3:.6f}" for t, v in tri) + ")")
    disc_charges = [charge_for_peak(-u_base + od, p_chain) for od in DISC_OVERDRIVES]
    for k, q in enumerate(disc_charges, start=1):
        fig[f"disc_charge_{k}_fc"] = q
        m = chain(q, p_chain, tg)
        pts = [f"0 {lv_r + u_base * 1e-3:.6f}"]
        for i in range(0, len(tg), 10):          # every 20 ps, the pulse at 1 ns
            pts.append(f"{tg[i] + 1.0:.3f}n {lv_r + (u_base + m[i]) * 1e-3:.6f}")
        pwl.append(f"V{k} v{k} 0 PWL(" + " ".join(pts) + ")")
    log = run_deck("disc.sp", work, {"pwl.inc": "\n".join(wrap(l) for l in pwl) + "\n"})
    v_up, v_dn = (float(x) for x in grab(log, r"^trip (\S+) (\S+)", "trip points")[0])
    pulses = []
    for m in grab(log, r"^pulse (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", "pulse delays"):
        k, tu, tr, tdn, tf, pk = (float(x) for x in m)
        pulses.append(dict(k=int(k), t_up=tu, t_hit=tr, t_dn=tdn, t_fall=tf, peak=pk))
    if len(pulses) != len(disc_charges):
        raise BenchError("the disc bench did not report every pulse")
    rec = np.loadtxt(os.path.join(work, "disc_pulses.txt"))
    records = [(rec[:, 0] * 1e9, rec[:, 2 * k - 1] * 1e3) for k in range(1, len(disc_charges) + 1)]
    rms, k_on, t_on = fit_disc(pulses, records, v_up)
    t_off = float(np.mean([p["t_fall"] - p["t_dn"] for p in pulses]))
    fig.update(v_up_mv=v_up, v_dn_mv=v_dn, hysteresis_mv=v_up - v_dn, offset_mv=0.5 * (v_up + v_dn),
               k_on_mv_ns=k_on, t_on_ns=t_on,
               t_off_ns=t_off, disc_fit_rms_ps=1e3 * rms)
    for k, p in enumerate(pulses, start=1):
        fig[f"disc_delay_{k}_ps"] = 1e3 * (p["t_hit"] - p["t_up"])
        fig[f"disc_overdrive_{k}_mv"] = p["peak"] - v_up

    # ---- 3. the parameter file
    names = ["gain_mv_per_ua", "tau_a_ns", "tau_b_ns", "t_d_ns", "v_c_mv", "pedestal_mv", "step_mv",
             "v_up_mv", "v_dn_mv", "t_on_ns", "k_on_mv_ns", "t_off_ns", "noise_mv"]
    params = os.path.join(work, "params.txt")
    with open(params, "w") as f:
        f.write("".join(f"{n} {fig[n]:.6g}\n" for n in names) + "seed 11\n")
    fig["params_drift_pct"] = drift(fig, names, os.environ.get("SIGNOFF_CORNER", ""))
    fig["toggle_code_model"] = next((k for k in range(64) if fig["pedestal_mv"] - fig["step_mv"] * k < v_dn), 64)

    # ---- 4. the model in Icarus at the trim code
    image = os.path.join(work, "model_tb")
    subprocess.check_call(["iverilog", "-g2012", "-o", image,
                           os.path.join(ROOT, "model", "figtoa_model.sv"),
                           os.path.join(ROOT, "model", "figtoa_model_tb.sv")])
    out = subprocess.run(["vvp", "-n", image, f"+params={params}", f"+code={code_trim}", "+noise_runs=100"],
                         capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "model_tb.log"), "w") as f:
        f.write(out.stdout + out.stderr)
    if out.returncode != 0 or "model_tb done" not in out.stdout:
        raise BenchError("the model's bench did not finish (model_tb.log)")
    model = {}
    for m in re.findall(r"^toa (\S+) (\S+) (\S+)", out.stdout, re.M):
        model[float(m[0])] = (float(m[1]), float(m[2]))
    thr = re.findall(r"^threshold (\S+)", out.stdout, re.M)
    if not thr:
        raise BenchError("no threshold from the model")
    fig["threshold_fc"] = float(thr[0])
    jit = re.findall(r"^jitter (\S+) (\S+)", out.stdout, re.M)
    if not jit or jit[0][0] == "nan":
        raise BenchError("no jitter from the model's noisy pulses")
    fig["model_jitter_8fc_ps"] = float(jit[0][0])
    with open(os.path.join(work, "model_curves.csv"), "w") as f:
        f.write("# generated by model/bench.py: the model's ToA and ToT at the trim code\ncharge_fc,toa_ns,tot_ns\n")
        for q in sorted(model):
            f.write(f"{q},{model[q][0]},{model[q][1]}\n")

    # ---- 5. toa.sp: the transistors, and the comparison
    log = run_deck("toa.sp", work)
    code_toa = int(float(grab(log, r"^code_trim = (\S+)", "code_trim")[0]))
    if code_toa != code_trim:
        raise BenchError(f"toa.sp trims to code {code_toa}, chain.sp to {code_trim}")
    errs = []
    for q in TOA_CHARGES:
        toa = float(grab(log, rf"^toa_q{q}_ns = (\S+)", f"toa_q{q}_ns")[0])
        tot = float(grab(log, rf"^tot_q{q}_ns = (\S+)", f"tot_q{q}_ns")[0])
        if float(q) not in model or math.isnan(model[float(q)][0]):
            raise BenchError(f"the model did not fire at {q} fC")
        mt, mtot = model[float(q)]
        fig[f"toa_q{q}_ns"] = toa
        fig[f"model_toa_q{q}_ns"] = mt
        fig[f"tot_q{q}_ns"] = tot
        fig[f"model_tot_q{q}_ns"] = mtot
        errs.append(1e3 * (mt - toa))
    fig["toa_error_ps"] = max(abs(e) for e in errs)
    fig["toa_error_signed_ps"] = max(errs, key=abs)
    for k, v in fig.items():
        if v is not None:
            print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError, OSError, ValueError) as e:
        print(f"Error: model bench: {e}", file=sys.stderr)
        sys.exit(1)
