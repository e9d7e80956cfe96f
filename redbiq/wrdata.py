"""Strict reader of ngspice wrdata files (docs/python.md)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import DataError


def read(path, names, min_rows=2, increasing=True):
    """Return {name: 1-D float array} for the columns `names` of a wrdata file."""
    path = Path(path)
    names = list(names)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except OSError as exc:
        raise DataError(f"{path}: cannot read ({exc})") from None
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    head = lines[0].split()
    if head != names:
        raise DataError(f"{path}: columns are {head}, expected {names}")
    width = len(names)
    rows = []
    for num, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise DataError(f"{path}:{num}: {len(fields)} fields, expected {width}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise DataError(f"{path}:{num}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise DataError(f"{path}:{num}: non-finite value: {line.strip()!r}")
        rows.append(row)
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float)
    if increasing and np.any(np.diff(data[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise DataError(f"{path}:{bad}: scale '{names[0]}' does not rise strictly")
    return {n: data[:, i].copy() for i, n in enumerate(names)}


def write(path, columns):
    """Write {name: array} (scale first) in the same layout as ngspice's wrdata."""
    names = list(columns)
    cols = [np.asarray(columns[n], dtype=float) for n in names]
    lines = [" " + " ".join(f"{n:<15s}" for n in names)]
    for row in zip(*cols):
        lines.append(" " + " ".join(f"{v: .8e}" for v in row))
    Path(path).write_text("\n".join(lines) + "\n")
