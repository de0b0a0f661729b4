"""Pair-drive bench figures: window angle, chain lag and its drift, switch
resistances and the timing logic's power, at the corner and at its supply and
temperature ends."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.waves import MeasureError, crossings, load, positive_number, window_mean

COLUMNS = ["v(ina)", "v(inb)", "v(drva)", "v(drvb)", "v(xdut.upa_g)", "v(xdut.upb_g)", "v(xdut.fg)",
           "i(vdd)", "i(vdrv)", "i(l.xboarda.lind)"]
CYCLES = 8
RUNS = {"corner": None, "cold": 1.08, "hot": 1.32}


def pulse_window(t, difference, gate, vdd, cycles=CYCLES):
    """Pulses of one drain to vdd (its pmos gate low) against the trough of
    difference, which each pulse should straddle: returns the mean angle of
    the pulses in degrees, the mean lag in s of their centres behind the
    trough, a quarter period after each falling crossing of difference, and
    the period."""
    falls = crossings(t, difference, 0.0, "fall")
    if len(falls) < cycles + 1:
        raise MeasureError(f"ina - inb falls {len(falls)} times; {cycles} cycles need {cycles + 1}")
    falls = falls[-cycles - 1:]
    period = float(np.mean(np.diff(falls)))
    on = crossings(t, gate, vdd / 2, "fall")
    off = crossings(t, gate, vdd / 2, "rise")
    angles, lags = [], []
    for start in falls[:-1]:
        begin = on[(on > start) & (on < start + period)]
        if len(begin) != 1:
            raise MeasureError(f"{len(begin)} pulse starts in the cycle from {start:.4g} s")
        end = off[(off > begin[0]) & (off < start + period)]
        if len(end) == 0:
            raise MeasureError(f"the pulse from {begin[0]:.4g} s does not end within its cycle")
        angles.append((end[0] - begin[0]) / period * 360)
        lags.append((begin[0] + end[0]) / 2 - (start + period / 4))
    return float(np.mean(angles)), float(np.mean(lags)), period


def resistance(voltage, current, chosen, floor):
    """A switch's on-resistance: the median of voltage over current across
    the chosen samples where the current's size is over floor, so that the
    few samples of a drain still slewing at the switch's edges do not
    count."""
    voltage = np.asarray(voltage, dtype=float)[chosen]
    current = np.asarray(current, dtype=float)[chosen]
    keep = np.abs(current) > floor
    if keep.sum() < 10:
        raise MeasureError(f"{keep.sum()} samples over {floor:.3g} A to read a resistance")
    return float(np.median(voltage[keep] / current[keep]))


def figures(data, vdd, cycles=CYCLES):
    t = data["time"]
    difference = data["v(ina)"] - data["v(inb)"]
    # drva is pulsed to vdd around the trough of ina - inb, drvb around its peak
    angle, lag, period = pulse_window(t, difference, data["v(xdut.upa_g)"], vdd, cycles)
    angle_b, lag_b, _ = pulse_window(t, -difference, data["v(xdut.upb_g)"], vdd, cycles)
    stop = t[-1]
    start = stop - cycles * period
    judged = t >= start
    current = data["i(l.xboarda.lind)"]
    peak = float(np.max(np.abs(current[judged])))
    if peak <= 0:
        raise MeasureError("no inductor current in the judged cycles")
    # freewheel fully on: its gate more than vdd above vss; drva's inductor
    # current comes from drvb through the switch
    freewheel = judged & (data["v(xdut.fg)"] > vdd)
    fw_ohm = resistance(data["v(drvb)"] - data["v(drva)"], current, freewheel, peak / 4)
    # pulse to vdd: the pmos carries the inductor current out of vdrv
    pulse = judged & (data["v(xdut.upa_g)"] < 0.05 * vdd)
    up_ohm = resistance(vdd - data["v(drva)"], current, pulse, peak / 2)
    logic_uw = -window_mean(t, data["i(vdd)"], start, stop) * vdd * 1e6
    drive_uw = -window_mean(t, data["i(vdrv)"], start, stop) * vdd * 1e6
    return {"window_deg": angle, "lag_ns": lag * 1e9, "window_b_deg": angle_b, "lag_b_ns": lag_b * 1e9, "freq_mhz": 1e-6 / period,
            "freewheel_ohm": fw_ohm, "pulse_ohm": up_ohm, "logic_uw": logic_uw, "drive_uw": drive_uw}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="timing_post.py", description=__doc__)
    parser.add_argument("--vdd", help="the corner's supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--folder", help="folder of the tables (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("no --folder and no SIGNOFF_DIR")
        text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise ValueError("no --vdd and no SIGNOFF_VDD")
        corner_vdd = positive_number(text, "vdd")
        runs = {}
        for name, vdd in RUNS.items():
            data = load(Path(folder) / f"timing_{name}.dat", COLUMNS)
            runs[name] = figures(data, vdd or corner_vdd)
    except ValueError as error:
        print(f"timing_post: {error}", file=sys.stderr)
        return 1
    corner = runs["corner"]
    lines = [f"{key} = {corner[key]:.6g}" for key in
             ("window_deg", "window_b_deg", "lag_ns", "lag_b_ns", "freewheel_ohm", "pulse_ohm", "logic_uw", "drive_uw")]
    for name in ("cold", "hot"):
        lines += [f"window_{name}_deg = {runs[name]['window_deg']:.6g}",
                  f"lag_{name}_ns = {runs[name]['lag_ns']:.6g}"]
    lines += [f"lag_drift_ns = {abs(runs['hot']['lag_ns'] - runs['cold']['lag_ns']):.6g}",
              f"freewheel_worst_ohm = {max(run['freewheel_ohm'] for run in runs.values()):.6g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
