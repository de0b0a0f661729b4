import numpy as np

from .phases import last_edges
from .waves import MeasureError, window_mean


def efficiency(t, phases, i_vdd, i_vmid, vdd, vmid=None, r_load=5000.0, cycles=20):
    if len(phases) != 4:
        raise ValueError(f"need four phases, got {len(phases)}")
    if r_load <= 0:
        raise ValueError(f"r_load must be positive, not {r_load}")
    vmid = vdd / 2 if vmid is None else vmid
    t = np.asarray(t, dtype=float)
    edges = last_edges(t, phases[0], vdd, cycles)
    start, stop = edges[0], edges[-1]
    load = sum(window_mean(t, (np.asarray(v) - vmid) ** 2, start, stop) for v in phases) / r_load
    supply = window_mean(t, -vdd * np.asarray(i_vdd), start, stop)
    mid = window_mean(t, -vmid * np.asarray(i_vmid), start, stop)
    drawn = supply + max(mid, 0.0)
    if drawn <= 0:
        raise MeasureError(f"the sources deliver no power ({drawn:.3g} W)")
    return {
        "eff_pct": 100 * load / drawn,
        "power_uw": supply * 1e6,
        "load_uw": load * 1e6,
        "mid_uw": mid * 1e6,
    }
