"""The datasheet's model curves, from a sign-off run's own files:
  docs/ds_toa_tot.png       ToA and ToT against charge, 3 to 100 fC: the model
                            (model_curves.csv of the model bench) and the
                            transistors (the model bench's toa.sp, the burst
                            bench and the large bench)
  docs/ds_dac_transfer.png  the DAC's transfer: gout - ref on the baseline at
                            each code (transistors, the model bench's chain.sp),
                            and the model's threshold in fC at each code (the
                            model in Icarus with the run's parameters, +transfer)

    python3 docs/model_plots.py SPEC_FOLDER [OUT_FOLDER]
SPEC_FOLDER is build/signoff/figtoa/spec of `signoff run signoff/figtoa.toml`
(or the --out/spec of a `signoff sim` of the benches model, burst and large);
the typical corner's runs are read. Fails when a file or a figure is missing.
"""
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def need(path):
    if not os.path.isfile(path):
        sys.exit(f"model_plots: {path} is missing")
    return open(path).read()


def figure(text, name, path):
    m = re.search(rf"^{name} = (\S+)", text, re.M)
    if not m:
        sys.exit(f"model_plots: no {name} in {path}")
    return float(m.group(1))


def main(spec, out):
    mdir = os.path.abspath(os.path.join(spec, "model", "tt"))
    curves = np.genfromtxt(os.path.join(mdir, "model_curves.csv"), delimiter=",", skip_header=1, names=True)
    if curves.size < 10:
        sys.exit("model_plots: model_curves.csv holds too few charges")
    toa_log = os.path.join(mdir, "command.log")
    cl = need(toa_log)
    q_t = [6, 8, 10, 12, 15, 20]
    toa_t = [figure(cl, f"toa_q{q}_ns", toa_log) for q in q_t]
    tot_t = [figure(cl, f"tot_q{q}_ns", toa_log) for q in q_t]
    bpath = os.path.join(spec, "burst", "tt", "post.log")
    bl = need(bpath)
    q_b = [5, 8, 12, 20]
    toa_b = [figure(bl, f"toa_ns_{k}", bpath) for k in range(4)]
    tot_b = [figure(bl, f"tot_ns_{k}", bpath) for k in range(4)]
    lpath = os.path.join(spec, "large", "tt", "run.log")
    ll = need(lpath)
    q_l = [40, 100]
    tot_l = [figure(ll, "tot_40fc_ns", lpath), figure(ll, "tot_100fc_ns", lpath)]

    fig, ax = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    ax[0].semilogx(curves["charge_fc"], curves["toa_ns"], "-", label="model")
    ax[0].semilogx(q_t, toa_t, "o", label="transistors (model bench)")
    ax[0].semilogx(q_b, toa_b, "s", mfc="none", label="transistors (burst)")
    ax[0].set_xlabel("charge (fC)")
    ax[0].set_ylabel("ToA (ns)")
    ax[0].legend(fontsize=7)
    ax[1].semilogx(curves["charge_fc"], curves["tot_ns"], "-", label="model")
    ax[1].semilogx(q_t, tot_t, "o", label="transistors (model bench)")
    ax[1].semilogx(q_b + q_l, tot_b + tot_l, "s", mfc="none", label="transistors (burst, large)")
    ax[1].set_xlabel("charge (fC)")
    ax[1].set_ylabel("ToT (ns)")
    ax[1].legend(fontsize=7)
    fig.suptitle("ToA and ToT against charge, 3.4 pF, trim code, tt (model; transistors: schematic, disc and DAC extracted)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_toa_tot.png"))
    plt.close(fig)

    # ---- the DAC's transfer
    chain_log = os.path.join(mdir, "chain.log")
    dac = np.array([[float(x) for x in m] for m in re.findall(r"^dac (\S+) (\S+) (\S+) (\S+)\s*$", need(chain_log), re.M)])
    if dac.shape[0] != 64:
        sys.exit(f"model_plots: {chain_log} holds {dac.shape[0]} codes of the DAC's transfer")
    code_trim = int(figure(cl, "code_trim", toa_log))
    image = os.path.join(mdir, "model_tb")
    if not os.path.isfile(image):
        sys.exit(f"model_plots: {image} is missing")
    run = subprocess.run(["vvp", "-n", image, "+params=" + os.path.join(mdir, "params.txt"), f"+code={code_trim}", "+transfer"],
                         capture_output=True, text=True, cwd=mdir)
    tc = np.array([[float(a), float(b)] for a, b in re.findall(r"^threshold_code (\S+) (\S+)", run.stdout, re.M)])
    if run.returncode != 0 or tc.shape[0] < 20:
        sys.exit("model_plots: the model's transfer did not run")
    fig, ax = plt.subplots(figsize=(6.5, 3.2), dpi=90)
    ax.plot(dac[:, 0], dac[:, 1], ".", label="gout - ref on the baseline (transistors)")
    ax.set_xlabel("DAC code")
    ax.set_ylabel("gout - ref (mV)")
    ax2 = ax.twinx()
    ax2.plot(tc[:, 0], tc[:, 1], "-", color="C1", label="threshold (model)")
    ax2.axvline(code_trim, color="grey", lw=0.8, ls=":")
    ax2.set_ylabel("threshold (fC)")
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper center")
    ax.set_title(f"DAC transfer at tt; trim code {code_trim} dotted (transistors: DAC extracted; threshold: model)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_dac_transfer.png"))
    plt.close(fig)
    print(f"wrote {os.path.join(out, 'ds_toa_tot.png')} and {os.path.join(out, 'ds_dac_transfer.png')}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else os.path.join(ROOT, "docs"))
