"""Stage parameters of the model from fundamentals of a transient"""
import numpy as np

from .waves import MeasureError, crossings, window_mean

POINTS = 4096


def phasors(t, signals, freq, start, cycles):
    """Complex amplitude at freq of each signal over whole cycles from start."""
    t = np.asarray(t, dtype=float)
    if not freq > 0 or cycles < 1:
        raise ValueError(f"need a positive frequency and at least one cycle, not {freq!r}, {cycles!r}")
    stop = start + cycles / freq
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{cycles} cycles from {start:.6g} s run past the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    grid = np.linspace(start, stop, POINTS * cycles, endpoint=False)
    turn = np.exp(-2j * np.pi * freq * (grid - start))
    result = []
    for v in signals:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError("a signal is not finite or not on the time grid")
        result.append(2 * np.mean(np.interp(grid, t, v) * turn))
    return result


def delay(drain, stage_input, freq):
    """Driver delay beyond the inversion: arg(drain / input) = pi - w tau."""
    turn = np.angle(drain / stage_input) % (2 * np.pi)
    return (np.pi - turn) / (2 * np.pi * freq)


def node_admittance(phase, drain, inductance, resistance, freq):
    """Y of the phase node from the drain-to-phase ratio through the board inductor."""
    w = 2 * np.pi * freq
    return (drain / phase - 1) / (resistance + 1j * w * inductance)


def characterise(t, data, vdd, freq, start, cycles, inductances, resistances, free, driven_from=None,
                 r_load=5000.0):
    """Model parameters of the stages whose nodes run free, from one transient.

    data holds v(phK), v(drvK), i(vdd) and i(l.xboardK.lind); free lists the
    stages whose phase node no source holds; driven_from lists the stages
    whose input is a phase of the ring (default: the free stages whose input
    is free too, as in the closed ring).
    """
    free = list(free)
    if not free:
        raise ValueError("no free stage to characterise")
    ph = phasors(t, [data[f"v(ph{k})"] for k in range(4)], freq, start, cycles)
    drv = phasors(t, [data[f"v(drv{k})"] for k in range(4)], freq, start, cycles)
    if min(abs(value) for value in ph + drv) < 0.05 * vdd:
        raise MeasureError("a phase or drain has no fundamental: the ring or the chain does not run")
    if driven_from is None:
        driven_from = free
    w = 2 * np.pi * freq
    stop = start + cycles / freq
    inside = (t >= start) & (t <= stop)
    result = {"tau": {}, "g": {}, "c": {}, "high": {}, "low": {}}
    for k in driven_from:
        result["tau"][k] = delay(drv[k], ph[(k + 1) % 4], freq)
    for k in free:
        y = node_admittance(ph[k], drv[k], inductances[k], resistances[k], freq)
        if not y.real > 0:
            raise MeasureError(f"node {k} takes no power ({y.real:.3g} S)")
        result["g"][k] = float(y.real)
        result["c"][k] = float(y.imag / w)
        v = np.asarray(data[f"v(ph{k})"])[inside]
        result["high"][k] = float(v.max())
        result["low"][k] = float(v.min())
    high = np.mean(list(result["high"].values())) - vdd
    low = -np.mean(list(result["low"].values()))
    # the clamps' share of the node power; VDD / (VDD + VHI + VLO) of it goes back to the rails
    clamp = np.mean([0.5 * abs(ph[k]) ** 2 * (result["g"][k] - 1 / r_load) for k in free])
    returned = 4 * clamp * vdd / (vdd + max(high, 0.0) + max(low, 0.0))
    supply = window_mean(t, -vdd * np.asarray(data["i(vdd)"]), start, stop)
    drain_power = sum(window_mean(t, np.asarray(data[f"v(drv{k})"]) * np.asarray(data[f"i(l.xboard{k}.lind)"]),
                                  start, stop) for k in range(4))
    result.update({
        "kdrv": float(np.mean([abs(value) for value in drv]) / (2 * vdd / np.pi)),
        "vhi": float(high),
        "vlo": float(low),
        "pint": float(supply - drain_power + returned),
        "amplitude": float(np.mean([abs(ph[k]) for k in free])),
        "phases": ph,
        "drains": drv,
    })
    return result


def first_fall(t, v, level, after):
    """First time after `after` that v falls through level."""
    edges = crossings(t, v, level, "fall")
    edges = edges[edges > after]
    if not edges.size:
        raise MeasureError(f"no fall through {level:g} after {after:.6g} s")
    return float(edges[0])
