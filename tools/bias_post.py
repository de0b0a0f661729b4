"""Start-up, rest current, gm and power of the bias lines from the bias bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import waves  # noqa: E402

COLUMNS = ("time", "v(en)", "v(vdd_bias)", "nmos0", "pmos0", "nmos1", "pmos1", "bias_current")

# bench timing: en rises at 0.5 us, stage 0 gates step -5 mV at 1.8 us and +5 mV at 2.4 us
OFF_WINDOW = (0.2e-6, 0.45e-6)
MINUS_WINDOW = (2.0e-6, 2.35e-6)
PLUS_WINDOW = (2.6e-6, 3.0e-6)
STEP_V = 10e-3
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
    outside = np.nonzero((np.abs(signal - final) > BAND * abs(final)) & (time < PLUS_WINDOW[0]))[0]
    if len(outside) == 0 or time[outside[-1]] < after:
        return after
    index = outside[-1]
    if index + 1 >= len(time):
        raise BiasError("the stage current never settles")
    return float(time[index + 1])


def figures(table):
    time = table["time"]
    vdd = float(np.median(table["v(vdd_bias)"]))
    if vdd <= 0:
        raise BiasError("supply is not positive")
    start = enable_time(time, table["v(en)"], vdd)
    if not OFF_WINDOW[1] < start < MINUS_WINDOW[0]:
        raise BiasError(f"en rises at {start * 1e6:.3f} us, outside the bench timing")

    nmos = window_mean(time, table["nmos1"], PLUS_WINDOW)
    pmos = window_mean(time, table["pmos1"], PLUS_WINDOW)
    if nmos <= 0 or pmos <= 0:
        raise BiasError("stage current is not positive: the reference did not start")
    settled = max(settle_time(time, table["nmos1"], nmos, start),
                  settle_time(time, table["pmos1"], pmos, start))

    # gates up: nmos current rises, pmos current falls
    nmos_step = window_mean(time, table["nmos0"], PLUS_WINDOW) - window_mean(time, table["nmos0"], MINUS_WINDOW)
    pmos_step = window_mean(time, table["pmos0"], PLUS_WINDOW) - window_mean(time, table["pmos0"], MINUS_WINDOW)
    gm = (nmos_step - pmos_step) / STEP_V

    power = window_mean(time, table["bias_current"], PLUS_WINDOW) * vdd
    off = window_mean(time, table["bias_current"], OFF_WINDOW) * vdd
    return {
        "bias_start_us": (settled - start) * 1e6,
        "stage_current_ua": nmos * 1e6,
        "stage_pmos_current_ua": pmos * 1e6,
        "stage_gm_ms": gm * 1e3,
        "bias_power_uw": power * 1e6,
        "bias_off_nw": off * 1e9,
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
