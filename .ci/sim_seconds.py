"""Single-thread seconds of every simulation of a sign-off, from the runs' own files.

signoff writes each ngspice run's deck (run.sp) when the run starts and its
log (run.log) until it ends, in a folder of its own under
build/signoff/CONFIG/ (spec/BENCH/CORNER, faults/..., and so on). A run's time
is the log's last change less the deck's; every run is one ngspice process on
one thread, so the sum over a configuration is the single-thread time that
the machine's cores share. A run slowed by a busy machine reads long.
A command bench (the model bench, the logic's benches, the flow) leaves
command.log.cmd when it starts and command.log when it ends: its time is
their difference, the bench's wall time. The model bench runs one process at
a time; the logic bench runs its two Icarus benches side by side and the flow
two threads, so those two read up to half their thread time short.

    python3 .ci/sim_seconds.py build/signoff
prints, for each configuration, its runs and seconds with the three benches
that took the most, then the total. It fails (exit 1) on a run folder with a
deck and no log, or on no run at all: a time that can't be read is no zero.
"""
import os
import sys
from collections import defaultdict


def runs(top):
    """(configuration, bench, seconds) of every folder under top that holds a run.sp
    or a command bench's command.log.cmd."""
    found = []
    for dirpath, _dirs, files in os.walk(top):
        if "run.sp" in files:
            sp = os.path.join(dirpath, "run.sp")
            log = os.path.join(dirpath, "run.log")
        elif "command.log.cmd" in files:
            sp = os.path.join(dirpath, "command.log.cmd")
            log = os.path.join(dirpath, "command.log")
        else:
            continue
        rel = os.path.relpath(dirpath, top).split(os.sep)
        if not os.path.exists(log):
            raise SystemExit(f"sim_seconds: {dirpath} has a run's start and no log")
        secs = os.stat(log).st_mtime - os.stat(sp).st_mtime
        if secs < 0:
            raise SystemExit(f"sim_seconds: {dirpath}: the log is older than the deck")
        # build/signoff/CONFIG/spec/BENCH/CORNER -> bench is the part after 'spec'
        bench = rel[rel.index("spec") + 1] if "spec" in rel[:-1] else "/".join(rel[1:-1]) or rel[0]
        found.append((rel[0], bench, secs))
    return found


def main(argv):
    top = argv[1] if len(argv) > 1 else "build/signoff"
    found = runs(top)
    if not found:
        raise SystemExit(f"sim_seconds: no run under {top}")
    by_cfg = defaultdict(list)
    for cfg, bench, secs in found:
        by_cfg[cfg].append((bench, secs))
    total = 0.0
    for cfg in sorted(by_cfg):
        items = by_cfg[cfg]
        s = sum(t for _, t in items)
        total += s
        per_bench = defaultdict(float)
        for b, t in items:
            per_bench[b] += t
        top3 = ", ".join(f"{b} {t:.0f}" for b, t in sorted(per_bench.items(), key=lambda x: -x[1])[:3])
        print(f"sim_seconds: {cfg}: {len(items)} runs, {s:.0f} s (most: {top3})")
    print(f"sim_seconds: total {total:.0f} single-thread seconds in {len(found)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
