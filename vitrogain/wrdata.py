"""Readers of ngspice's wrdata tables and of 'name = number' files."""

import math
from pathlib import Path

import numpy as np


def read_table(path, kind, error, min_rows=1):
    """Header names and a float array of the rows; every fault raises error, naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {kind} file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty {kind} file")
    header, rows = lines[0], lines[1:]
    if len(rows) < min_rows:
        raise error(f"{path}: only {len(rows)} data rows after the header")

    for number, row in enumerate(rows, start=1):
        if len(row) != len(header):
            raise error(f"{path}: truncated row, data row {number} has {len(row)} values "
                        f"where the header names {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as failure:
        raise error(f"{path}: unreadable number ({failure})") from None
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise error(f"{path}: NaN or infinite {header[column]} in data row {row + 1}")
    return header, data


def missing_names(header, names):
    return [name for name in names if name not in header]


def read_named(path, kind, error, required=()):
    """'name = number' lines, each name once, every required name present; faults raise error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {kind} file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name:
            raise error(f"{path}:{number}: expected 'name = number', got {line.strip()!r}")
        if name in values:
            raise error(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise error(f"{path}:{number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(values[name]):
            raise error(f"{path}:{number}: {name} is NaN or infinite")
    missing = [name for name in required if name not in values]
    if missing:
        raise error(f"{path}: missing {', '.join(missing)}")
    return values
