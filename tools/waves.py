"""ngspice wrdata tables and edge timing"""
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class MeasureError(ValueError):
    pass


def load(path, names, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read: {error}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1].split()]
    rows = lines[1:]
    wanted = [scale] + [name for name in names if name.lower() != scale]
    missing = [name for name in wanted if name.lower() not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows, need at least 2")
    width = len(header)
    tokens = " ".join(line for _, line in rows).split()
    try:
        if len(tokens) != width * len(rows):
            raise ValueError
        table = np.array(tokens, dtype=float).reshape(len(rows), width)
    except ValueError:
        _raise_bad_row(path, rows, width)
        raise WaveError(f"{path}: unreadable table") from None
    # a garbled row fails even in a column that is not read
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise WaveError(f"{path}: line {rows[row][0]}: {header[column]} is {table[row, column]}")
    data = {name: table[:, header.index(name.lower())] for name in wanted}
    step = np.diff(data[scale])
    if np.any(step <= 0):
        row = int(np.flatnonzero(step <= 0)[0]) + 1
        raise WaveError(f"{path}: line {rows[row][0]}: {scale} does not increase")
    return data


def _raise_bad_row(path, rows, width):
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise WaveError(f"{path}: line {number}: {len(fields)} fields, header has {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise WaveError(f"{path}: line {number}: {field!r} is not a number") from None


def positive_number(text, name):
    """A command-line figure that must be a positive number."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {text!r}")
    return value


def crossings(t, v, level, edge="rise"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal shapes differ: {t.shape} and {v.shape}")
    if edge == "rise":
        hit = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hit = (v[:-1] >= level) & (v[1:] < level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    i = np.flatnonzero(hit)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def window_mean(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s lies outside the record")
    inner = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inner], [stop]))
    yw = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2 / (stop - start))
