"""Start-up, rest current and off current of the core's bias from the bias bench.

The bench holds the four phases of the core at mid-rail and raises en at
0.5 us. Drains 0 and 2 sit at mid-rail, so their sources take the pmos
current less the nmos one; drain 1 sits on vss, so its source carries the
pmos of stage 1 alone, and drain 3 on vdd carries the nmos of stage 3 alone,
each at a full-rail Vds. The start-up figure is the later of those two
settling within 5%. What the core draws from vdd also holds the bias lines
and, while the lines settle, their fast-settle feeds.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import waves  # noqa: E402

COLUMNS = ("time", "v(en)", "v(vdd)", "supply", "sink", "drain0", "drain2", "pmos1", "nmos3")

# bench timing: en rises at 0.5 us; the core is judged settled over 7 to 8 us
OFF_WINDOW = (0.2e-6, 0.45e-6)
REST_WINDOW = (7.0e-6, 8.0e-6)
BAND = 0.05


class BiasError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    try:
        return waves.load(path, [name for name in columns if name != "time"])
    except waves.WaveError as error:
        raise BiasError(str(error)) from None


def window_mean(time, signal, window):
    start, stop = window
    if start < time[0] or stop > time[-1]:
        raise BiasError(f"window {start * 1e6:.2f} to {stop * 1e6:.2f} us lies outside the run")
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, time, signal)))


def enable_time(time, enable, vdd):
    level = vdd / 2
    if enable[0] > level:
        raise BiasError("en does not start low")
    above = np.nonzero(enable > level)[0]
    if len(above) == 0:
        raise BiasError("en never rises")
    index = above[0]
    fraction = (level - enable[index - 1]) / (enable[index] - enable[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settle_time(time, signal, final, after):
    """Last time the signal leaves the band about its final value."""
    outside = np.nonzero((np.abs(signal - final) > BAND * abs(final)) & (time < REST_WINDOW[0]))[0]
    if len(outside) == 0 or time[outside[-1]] < after:
        return after
    index = outside[-1]
    if index + 1 >= len(time):
        raise BiasError("the stage current never settles")
    return float(time[index + 1])


def figures(table):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if vdd <= 0:
        raise BiasError("supply is not positive")
    start = enable_time(time, table["v(en)"], vdd)
    if not OFF_WINDOW[1] < start < REST_WINDOW[0]:
        raise BiasError(f"en rises at {start * 1e6:.3f} us, outside the bench timing")

    pmos = window_mean(time, table["pmos1"], REST_WINDOW)
    nmos = window_mean(time, table["nmos3"], REST_WINDOW)
    if pmos <= 0 or nmos <= 0:
        raise BiasError("stage current is not positive: the reference did not start")
    settled = max(settle_time(time, table["pmos1"], pmos, start),
                  settle_time(time, table["nmos3"], nmos, start))
    supply = window_mean(time, table["supply"], REST_WINDOW)
    imbalance = max(abs(window_mean(time, table[f"drain{k}"], REST_WINDOW)) for k in (0, 2))
    off = window_mean(time, table["supply"], OFF_WINDOW) * vdd
    return {
        "bias_start_us": (settled - start) * 1e6,
        "stage_pmos_ua": pmos * 1e6,
        "stage_nmos_ua": nmos * 1e6,
        "drain_imbalance_ua": imbalance * 1e6,
        "rest_power_uw": supply * vdd * 1e6,
        "off_nw": off * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(read_table(os.path.join(folder, "bias.dat")))
    except BiasError as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
