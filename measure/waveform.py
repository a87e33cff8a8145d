"""Readers for ngspice `wrdata` tables and for the benches' schedule files.

wrdata is run with `set wr_singlescale` and `set wr_vecnames`: one header
line of names (scale first: time or frequency), then rows of numbers.
A schedule file holds `key value` lines written by a deck with `echo`.
"""
import math
import os

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure: missing, empty, garbled, or out of range."""


def read_table(path, names=None):
    """Return {name: numpy array} from a wrdata file.

    The first column is the scale and must rise strictly. `names`, if given,
    must all be present (matched without case).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    try:
        [float(x) for x in header]
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    except ValueError:
        pass
    rows = []
    for num, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(header):
            raise MeasureError(f"{path}:{num}: {len(parts)} columns, header has {len(header)}")
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            raise MeasureError(f"{path}:{num}: not a number in '{ln.strip()[:60]}'") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{num}: a value that is not finite")
        rows.append(vals)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale column '{header[0]}' does not rise strictly")
    table = {h.lower(): data[:, i] for i, h in enumerate(header)}
    for n in names or []:
        if n.lower() not in table:
            raise MeasureError(f"{path}: no column '{n}' (has {', '.join(header)})")
    return table


def read_schedule(path, keys):
    """Return {key: float} from `key value` lines; every key in `keys` must be there once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as fh:
        for num, ln in enumerate(fh, start=1):
            if not ln.strip():
                continue
            parts = ln.split()
            if len(parts) != 2:
                raise MeasureError(f"{path}:{num}: expected 'key value', got '{ln.strip()[:60]}'")
            try:
                val = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{num}: '{parts[1]}' is not a number") from None
            if parts[0] in found:
                raise MeasureError(f"{path}:{num}: '{parts[0]}' given twice")
            found[parts[0]] = val
    missing = [k for k in keys if k not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found
