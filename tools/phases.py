from collections import namedtuple

import numpy as np

from .waves import MeasureError, crossings

Cycles = namedtuple("Cycles", "edges order high low")


def _inputs(t, signals, name="phases"):
    t = np.asarray(t, dtype=float)
    if len(signals) != 4:
        raise ValueError(f"need four {name}, got {len(signals)}")
    stack = np.vstack([np.asarray(v, dtype=float) for v in signals])
    if t.ndim != 1 or stack.shape[1] != t.size:
        raise ValueError(f"{name} of length {stack.shape[1]} against {t.size} time points")
    return t, stack


def last_edges(t, ph0, vdd, cycles):
    edges = crossings(t, ph0, vdd / 2, "rise")
    return _last(edges, cycles)


def _last(edges, cycles):
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    if len(edges) < cycles + 1:
        raise MeasureError(
            f"ph0 has {len(edges)} rising crossings of vdd/2; {cycles} whole cycles need {cycles + 1}")
    return edges[-cycles - 1:]


def _cycle_table(t, stack, level, edges):
    starts, stops = edges[:-1], edges[1:]
    count = len(starts)
    order = np.ones(count, dtype=bool)
    first = []
    for v in stack[1:]:
        rise = crossings(t, v, level, "rise")
        lo = np.searchsorted(rise, starts, "left")
        hi = np.searchsorted(rise, stops, "left")
        order &= hi - lo == 1
        first.append(np.append(rise, np.nan)[lo])
    order &= (first[0] < first[1]) & (first[1] < first[2])
    # samples in [start, stop) of each cycle
    index = np.searchsorted(t, edges, "left")
    high = np.maximum.reduceat(stack, index, axis=1)[:, :-1]
    low = np.minimum.reduceat(stack, index, axis=1)[:, :-1]
    empty = np.diff(index) == 0
    high[:, empty] = np.nan
    low[:, empty] = np.nan
    return Cycles(edges, order, high, low)


def frequency(t, ph0, vdd, cycles=20, window=None):
    edges = crossings(t, ph0, vdd / 2, "rise")
    if window is not None:
        start, stop = window
        edges = edges[(edges >= start) & (edges <= stop)]
    edges = _last(edges, cycles)
    return cycles / (edges[-1] - edges[0])


def spacings(t, phases, vdd, cycles=20):
    t, stack = _inputs(t, phases)
    edges = last_edges(t, stack[0], vdd, cycles)
    starts, period = edges[:-1], np.diff(edges)
    delay = [np.zeros(cycles)]
    for k in (1, 2, 3):
        rise = crossings(t, stack[k], vdd / 2, "rise")
        after = np.searchsorted(rise, starts, "left")
        if after[-1] >= rise.size:
            raise MeasureError(f"ph{k} has no rising crossing after the ph0 crossing at {starts[-1]:.6g} s")
        delay.append(rise[after] - starts)
    delay.append(period)
    degrees = 360 * np.diff(np.array(delay), axis=0) / period
    return dict(zip(("s01", "s12", "s23", "s30"), degrees.mean(axis=1)))


def spacing_error(spacing):
    if isinstance(spacing, dict):
        spacing = [spacing[name] for name in ("s01", "s12", "s23", "s30")]
    spacing = np.asarray(spacing, dtype=float)
    if spacing.shape != (4,) or not np.all(np.isfinite(spacing)):
        raise ValueError(f"need four finite spacings, got {spacing}")
    return float(np.max(np.abs(spacing - 90)))


def correct_order(t, phases, vdd, cycles=20):
    t, stack = _inputs(t, phases)
    edges = crossings(t, stack[0], vdd / 2, "rise")
    if len(edges) < cycles + 1:
        return 0
    table = _cycle_table(t, stack, vdd / 2, edges[-cycles - 1:])
    swing = table.high - table.low
    return int(table.order.all() and np.all(swing > 0.8 * vdd))


def startup_us(t, phases, en, vdd, cycles=10):
    t, stack = _inputs(t, phases)
    level = vdd / 2
    en = np.asarray(en, dtype=float)
    if en[0] >= level:
        raise MeasureError("en is already above vdd/2 at the start of the record")
    enable = crossings(t, en, level, "rise")
    if not enable.size:
        raise MeasureError("en never rises through vdd/2")
    edges = crossings(t, stack[0], level, "rise")
    edges = edges[edges >= enable[0]]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole ph0 cycles after enable, need {cycles}")
    table = _cycle_table(t, stack, level, edges)
    swing = table.high - table.low
    final = swing[:, -cycles:].mean(axis=1)
    good = table.order & np.all(swing >= 0.9 * final[:, None], axis=0)
    if not good[-cycles:].all():
        raise MeasureError(f"ring does not settle: the last {cycles} cycles are not all in order at full swing")
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if bad.size else 0
    return float((edges[first] - enable[0]) * 1e6)


def swing(t, phases, vdd, cycles=20):
    """Mean high and low level of each phase in % of vdd, in the order ph0..ph3."""
    t, stack = _inputs(t, phases)
    table = _cycle_table(t, stack, vdd / 2, last_edges(t, stack[0], vdd, cycles))
    if np.isnan(table.high).any():
        raise MeasureError("a ph0 cycle holds no time point")
    high_pct = 100 * table.high.mean(axis=1) / vdd
    low_pct = 100 * table.low.mean(axis=1) / vdd
    return [float(value) for value in high_pct], [float(value) for value in low_pct]


def _time_above(t, v, level, start, stop):
    """Time that the piecewise-linear v spends above level between start and stop."""
    inner = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inner], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)])) - level
    a, b, dt = vw[:-1], vw[1:], np.diff(tw)
    above = np.where((a > 0) & (b > 0), dt, 0.0)
    falling = (a > 0) & (b <= 0)
    rising = (a <= 0) & (b > 0)
    above[falling] = dt[falling] * a[falling] / (a[falling] - b[falling])
    above[rising] = dt[rising] * b[rising] / (b[rising] - a[rising])
    return float(above.sum())


def rail_share(t, phases, vdd, cycles=20, band=0.05):
    """Share of the last whole cycles, in %, that each phase spends within band x vdd of vdd and of vss."""
    t, stack = _inputs(t, phases)
    if not np.all(np.isfinite(stack)):
        raise ValueError("a phase holds a value that is not finite")
    edges = last_edges(t, stack[0], vdd, cycles)
    span = edges[-1] - edges[0]
    high, low = [], []
    for v in stack:
        near_high = _time_above(t, v, (1 - band) * vdd, *edges[[0, -1]]) - _time_above(
            t, v, (1 + band) * vdd, *edges[[0, -1]])
        near_low = _time_above(t, v, -band * vdd, *edges[[0, -1]]) - _time_above(
            t, v, band * vdd, *edges[[0, -1]])
        high.append(100 * near_high / span)
        low.append(100 * near_low / span)
    return high, low


def drain_excursion(t, ph0, drains, vdd, cycles=20):
    """How far the drains go past vdd and below vss over the last whole cycles, in mV, never negative."""
    t, stack = _inputs(t, drains, "drains")
    if not np.all(np.isfinite(stack)):
        raise ValueError("a drain holds a value that is not finite")
    edges = last_edges(t, ph0, vdd, cycles)
    inside = (t >= edges[0]) & (t <= edges[-1])
    over = 1000 * max(stack[:, inside].max() - vdd, 0.0)
    under = 1000 * max(-stack[:, inside].min(), 0.0)
    return {"drv_excursion_mv": max(over, under), "drv_over_mv": over, "drv_under_mv": under}
