"""Stage gain where the stage phase meets each ring mode"""
import numpy as np

from tools.waves import MeasureError

# wanted rotation: output leads input by a quarter turn
MODES = {"quad": 90.0, "reverse": -90.0, "inphase": 0.0, "antiphase": 180.0}


def phase_crossings(f, h, target_deg):
    """Frequencies and gains where arg h passes target_deg (mod 360)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2:
        raise MeasureError("frequency and response must be equal 1-d arrays of 2 or more points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequency must be positive and increasing")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise MeasureError("response has a zero or non-finite point")
    phase = np.degrees(np.unwrap(np.angle(h)))
    # distance from the nearest target branch, in (-180, 180]
    offset = (phase - target_deg + 180.0) % 360.0 - 180.0
    hits = []
    for i in range(f.size - 1):
        a, b = offset[i], offset[i + 1]
        if a == 0.0:
            hits.append(i)
            continue
        # a sign change across a branch jump is not a crossing
        if a * b < 0 and abs(a - b) < 180.0:
            hits.append(i)
    result = []
    logf = np.log(f)
    logm = np.log(np.abs(h))
    for i in hits:
        a, b = offset[i], offset[i + 1]
        share = 0.0 if a == b else a / (a - b)
        x = logf[i] + share * (logf[i + 1] - logf[i])
        y = logm[i] + share * (logm[i + 1] - logm[i])
        result.append((float(np.exp(x)), float(np.exp(y))))
    return result


def mode_gains(f, h, modes=tuple(MODES)):
    """Worst gain of each mode: the smallest for the wanted one, the largest otherwise."""
    figures = {}
    for mode in modes:
        target = MODES[mode]
        hits = phase_crossings(f, h, target)
        if not hits:
            raise MeasureError(f"arg H never reaches {target:g} degrees between {f[0]:g} and {f[-1]:g} Hz")
        pick = min if mode == "quad" else max
        freq, gain = pick(hits, key=lambda hit: hit[1])
        figures[f"{mode}_gain"] = gain
        figures[f"{mode}_freq_mhz"] = freq / 1e6
    return figures


def capacitance_at(f, load, freq):
    """Capacitance of a node admittance at one frequency, by log interpolation."""
    f = np.asarray(f, dtype=float)
    load = np.asarray(load, dtype=complex)
    if not f[0] <= freq <= f[-1]:
        raise MeasureError(f"{freq:g} Hz lies outside the sweep")
    c = load.imag / (2 * np.pi * f)
    return float(np.interp(np.log(freq), np.log(f), c))
