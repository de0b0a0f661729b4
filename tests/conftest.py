import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"
HEADER = ["time", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(en)", "i(vdd)", "i(vmid)"]


def time_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def trapezoid(t, freq, lag_deg, low, high, rise=0.1):
    # rising through the middle at t = (n + lag/360) / freq
    u = np.mod(freq * t - lag_deg / 360 + rise / 2, 1.0)
    up = low + (high - low) * u / rise
    down = high - (high - low) * (u - 0.5) / rise
    return np.select([u < rise, u < 0.5, u < 0.5 + rise], [up, high, down], low)


def ring(freq=7e6, vdd=1.2, lags=(0, 90, 180, 270), lows=None, highs=None, cycles=30.5,
         step=0.5e-9, rise=0.1, envelope=None, seed=1):
    t = time_grid(cycles / freq, step, seed)
    lows = lows or [0.0] * 4
    highs = highs or [vdd] * 4
    phases = [trapezoid(t, freq, lag, low, high, rise) for lag, low, high in zip(lags, lows, highs)]
    if envelope is not None:
        scale = envelope(t)
        phases = [vdd / 2 + scale * (v - vdd / 2) for v in phases]
    return t, phases


def write_table(path, columns, header=HEADER):
    table = np.column_stack([columns[name] for name in header])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(header), comments="")
    return path


@pytest.fixture
def synth():
    return SimpleNamespace(time_grid=time_grid, trapezoid=trapezoid, ring=ring, write_table=write_table)


@pytest.fixture
def cases():
    return CASES
