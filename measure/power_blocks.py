"""Supply power by block from one operating point and the netlist that gave it.

The deck (benches/power_blocks.sp) runs `op` with `.options savecurrents` and
writes every vector to an ASCII raw file. This reads that file and the run's
netlist (run.sp and the files it includes from the run folder), flattens the
hierarchy from the top, and for every device terminal on the supply net adds
the current into it to the block whose instance holds the device:

    I_block = sum over the block's device terminals on vdd of I(into terminal)
    P_block = I_block * V(supply source)

V is the source's own voltage, as the channel bench's power_mw, so the blocks
add up to the deck's power_mw. The current into a terminal, at DC:
    MOSFET (kit subcircuit, inner M)   |id| into the higher of drain and source,
                                       out of the lower (ngspice's id follows the
                                       device's own orientation, which it swaps
                                       with the sign of vds); gate and body 0 (no
                                       DC gate current, junction leakage below a nA)
    kit poly resistor (rhead, rbody)   r0 +i(rhead), r1 -i(rbody), body 0
    R                                  n+ +i, n- -i          D   anode +id, cathode -id
    C, kit MIM capacitor               0
The element that feeds the net from the source (--feed, Rsup) gives the
supply current; the blocks and the bench's other loads on the net (hit's
buffer) must add up to it within 0.1 %, or no figure is printed (at tt the
difference is 0.5 nA of 3.3 mA: the gate and junction currents left out).

    python3 -m measure.power_blocks --op op.raw --netlist run.sp
prints power_<block>_mw for bias, tia, gain, dac, disc, power_ip_mw (their
sum), power_other_mw, power_total_mw and unassigned_na (the supply's current
less all that the devices draw, nA).
"""
import argparse
import os
import re
import sys

from .waveform import MeasureError

# instance paths (lower case) of the blocks in the deck's Xdut (cells/figtoa.spice, channel.spice)
BLOCKS = [
    ("bias", "xdut.xbias."),
    ("tia", "xdut.xch.xtia."),
    ("gain", "xdut.xch.xgain."),
    ("dac", "xdut.xch.xdac."),
    ("disc", "xdut.xch.xdisc."),
]
IP_PREFIX = "xdut."
KIT_FET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
KIT_RES = re.compile(r"^sky130_fd_pr__res_(x?high)_po$")
KIT_RES_W = re.compile(r"^sky130_fd_pr__res_(x?high)_po_\d+p\d+$")   # wrapper: x0 inside
KIT_CAP = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
TOLERANCE = 1e-3


def read_raw(path):
    """{vector name: value} of the first point of an ASCII raw file (ngspice `write`).

    Names are lower case; current vectors i(@m.x[id]) are stored as @m.x[id].
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvar = int(next(ln.split(":", 1)[1] for ln in lines if ln.startswith("No. Variables:")))
        vstart = lines.index("Variables:") + 1
        dstart = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file (no Variables/Values)") from None
    names = []
    for ln in lines[vstart:vstart + nvar]:
        parts = ln.split()
        if len(parts) < 3:
            raise MeasureError(f"{path}: garbled variable line '{ln.strip()[:60]}'")
        name = parts[1].lower()
        m = re.match(r"^i\((@.*)\)$", name)
        names.append(m.group(1) if m else name)
    vals = []
    for ln in lines[dstart:dstart + nvar]:
        parts = ln.split()
        if not parts:
            raise MeasureError(f"{path}: empty line among the values")
        try:
            vals.append(float(parts[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in '{ln.strip()[:60]}'") from None
    if len(vals) != nvar:
        raise MeasureError(f"{path}: {len(vals)} values for {nvar} variables (one point expected)")
    return dict(zip(names, vals))


def _logical_lines(path, seen):
    """The netlist's lines, continuations joined and comments dropped, with its
    relative .include files inlined (absolute ones, the kit's, are left out)."""
    if path in seen:
        raise MeasureError(f"{path}: included twice")
    seen.add(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    out = []
    with open(path) as fh:
        raw = fh.read().splitlines()
    in_control = False
    for ln in raw:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s\$\s|\s\$$|;", s)[0].strip()
        if s.startswith("+"):
            if not out:
                raise MeasureError(f"{path}: continuation line before any line")
            out[-1] += " " + s[1:]
            continue
        if low.startswith(".include") or low.startswith(".inc "):
            inc = s.split(None, 1)[1].strip().strip('"').strip("'")
            if not os.path.isabs(inc):
                out.extend(_logical_lines(os.path.join(os.path.dirname(path), inc), seen))
            continue
        out.append(s)
    return out


def parse_netlist(path):
    """(top elements, {subckt: (ports, elements)}); an element is (name, nodes, model)."""
    subckts, top, cur = {}, [], None
    for ln in _logical_lines(path, set()):
        tok = ln.lower().split()
        if tok[0] == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], ports, [])
            continue
        if tok[0] == ".ends":
            if cur is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subckts[cur[0]] = (cur[1], cur[2])
            cur = None
            continue
        if tok[0].startswith("."):
            continue
        elem = _element(tok)
        if elem is not None:
            (cur[2] if cur else top).append(elem)
    if cur is not None:
        raise MeasureError(f"{path}: .subckt {cur[0]} has no .ends")
    return top, subckts


def _element(tok):
    kind = tok[0][0]
    # '=' joined to its neighbours ("w = 1") would look like nodes: rejoin first
    words = " ".join(tok).replace(" = ", "=").split()
    if kind == "x":
        plain = [t for t in words[1:] if "=" not in t]
        if len(plain) < 2:
            raise MeasureError(f"instance '{' '.join(tok)[:60]}' names no subcircuit")
        return (words[0], plain[:-1], plain[-1])
    counts = {"m": 4, "r": 2, "c": 2, "d": 2, "v": 2, "i": 2, "l": 2}
    if kind in counts:
        return (words[0], words[1:1 + counts[kind]], None)
    if kind in "abegfh":
        # XSPICE and controlled sources draw nothing of interest here; keep their nodes off
        return None
    raise MeasureError(f"element '{words[0]}': kind '{kind}' not known to measure.power_blocks")


def flatten(top, subckts):
    """[(full name, kind, [nets], vector prefix)] of every leaf device.

    A net inside an instance is the parent's net on a port, else path + name;
    node 0 and gnd are global. Kit devices are leaves with their inner element's
    vector name; a subcircuit that is neither defined nor a kit device is an error.
    """
    leaves = []

    def net(n, path, mapping):
        if n in ("0", "gnd"):
            return "0"
        return mapping.get(n, path + n)

    def walk(elems, path, mapping):
        for name, nodes, model in elems:
            nets = [net(n, path, mapping) for n in nodes]
            if model is None:
                if name[0] == "m":
                    raise MeasureError(f"{path}{name}: a MOSFET outside a kit subcircuit "
                                       "(its type, and so its current's sign, is not known here)")
                # ngspice names a device inside instances k.path.name, one at the top name
                flat = f"{name[0]}.{path}{name}" if path else name
                vector = f"i({flat})" if name[0] == "v" else f"@{flat}"
                leaves.append((path + name, name[0], nets, vector))
                continue
            inst = path + name + "."
            m = KIT_FET.match(model)
            if m:
                if len(nets) != 4:
                    raise MeasureError(f"{path}{name}: a kit MOSFET needs 4 nodes")
                leaves.append((path + name, "nfet" if m.group(1) == "n" else "pfet", nets,
                               f"@m.{inst}m{model}"))
                continue
            if KIT_RES.match(model):
                leaves.append((path + name, "kitres", nets[:3], f"@r.{inst}"))
                continue
            if KIT_RES_W.match(model):
                leaves.append((path + name, "kitres", nets[:3], f"@r.{inst}x0."))
                continue
            if KIT_CAP.match(model):
                continue
            if model not in subckts:
                raise MeasureError(f"{path}{name}: subcircuit {model} is neither in the netlist "
                                   "nor a kit device that measure.power_blocks knows")
            ports, body = subckts[model]
            if len(ports) != len(nets):
                raise MeasureError(f"{path}{name}: {len(nets)} nodes for {model}'s {len(ports)} ports")
            walk(body, inst, dict(zip(ports, nets)))

    walk(top, "", {})
    return leaves


def _get(vec, name):
    if name not in vec:
        raise MeasureError(f"the operating point has no vector {name} (.options savecurrents?)")
    return vec[name]


def _volts(vec, net):
    return 0.0 if net == "0" else _get(vec, f"v({net})")


def terminal_currents(kind, prefix, nets, vec):
    """Currents into the leaf's terminals, in the order of its nets."""
    if kind in ("nfet", "pfet"):
        # ngspice's [id] follows the device's own drain and source, which it swaps
        # when vds changes sign: the channel's current flows from the higher of
        # the two terminals to the lower, |id| of it
        i_d = abs(_get(vec, prefix + "[id]"))
        vd, vs = _volts(vec, nets[0]), _volts(vec, nets[2])
        into_d = i_d if vd > vs else -i_d if vd < vs else 0.0
        return [into_d, 0.0, -into_d, 0.0]
    if kind == "kitres":
        return [_get(vec, prefix + "rhead[i]"), -_get(vec, prefix + "rbody[i]"), 0.0]
    if kind in ("r", "d"):
        i = _get(vec, prefix + ("[i]" if kind == "r" else "[id]"))
        return [i, -i]
    if kind in ("c", "l"):
        return [0.0, 0.0]
    if kind == "v":
        i = _get(vec, prefix)          # i(V): from n+ through the source to n-
        return [i, -i]
    if kind == "i":
        i = _get(vec, prefix + "[current]")   # I: from n+ through the source to n-
        return [i, -i]
    raise MeasureError(f"{prefix}: kind {kind} not known")


def power_by_block(vec, top, subckts, supply="vdd", feed="rsup", source="vsup"):
    """{block: mW}, with 'other' (the bench's loads on the net) and 'total'."""
    volts = _get(vec, f"v({source})")
    amps = {b: 0.0 for b, _ in BLOCKS}
    amps["other"] = 0.0
    feed_in = None
    for name, kind, nets, prefix in flatten(top, subckts):
        if supply not in nets:
            continue
        cur = terminal_currents(kind, prefix, nets, vec)
        into = sum(c for n, c in zip(nets, cur) if n == supply)
        if name == feed:
            feed_in = into
            continue
        block = next((b for b, p in BLOCKS if name.startswith(p)), None)
        if block is None:
            block = "other" if not name.startswith(IP_PREFIX) or into == 0.0 else None
        if block is None:
            raise MeasureError(f"{name} draws {into:.3g} A from {supply} outside the blocks")
        amps[block] += into
    if feed_in is None:
        raise MeasureError(f"no element {feed} on net {supply}")
    supply_amps = -feed_in
    drawn = sum(amps.values())
    if supply_amps <= 0 or abs(drawn - supply_amps) > TOLERANCE * supply_amps:
        raise MeasureError(f"the devices on {supply} draw {drawn:.6g} A, the supply gives "
                           f"{supply_amps:.6g} A: a device or a sign is missing")
    mw = {b: a * volts * 1e3 for b, a in amps.items()}
    mw["ip"] = sum(mw[b] for b, _ in BLOCKS)
    mw["total"] = mw["ip"] + mw["other"]
    mw["unassigned_na"] = (supply_amps - drawn) * 1e9
    return mw


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--op", required=True, help="ASCII raw file of the operating point")
    ap.add_argument("--netlist", required=True, help="the run's deck (run.sp)")
    ap.add_argument("--supply", default="vdd", help="the supply net at the top")
    ap.add_argument("--feed", default="rsup", help="the element that feeds it from the source")
    ap.add_argument("--source", default="vsup", help="the source's node, whose voltage P uses")
    args = ap.parse_args(argv)
    try:
        vec = read_raw(args.op)
        top, subckts = parse_netlist(args.netlist)
        mw = power_by_block(vec, top, subckts, args.supply.lower(), args.feed.lower(), args.source.lower())
    except MeasureError as exc:
        print(f"measure.power_blocks: error: {exc}", file=sys.stderr)
        return 1
    for b, _ in BLOCKS:
        print(f"power_{b}_mw = {mw[b]:.6g}")
    print(f"power_ip_mw = {mw['ip']:.6g}")
    print(f"power_other_mw = {mw['other']:.6g}")
    print(f"power_total_mw = {mw['total']:.6g}")
    print(f"unassigned_na = {mw['unassigned_na']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
