import math

import numpy as np

CHANNELS = ("det01", "det12", "det23", "det30")
COLUMNS = ("time", "v(det_en)", "v(ph0)", "ph0_current") + tuple(f"v({name})" for name in CHANNELS) + (
    "v(fout)", "supply_current")
# the bench's one run: ph1 moves by SHIFT_DEG where v(shift) rises
RUN_COLUMNS = COLUMNS + ("v(shift)",)
SHIFT_DEG = 10.0
BAND_DEG = 0.1
FINAL_PERIODS = 7
# the specification's settling limit: a run that has not settled is only
# decided, as a lower bound, where the bound already exceeds it
SETTLE_LIMIT_US = 4.0


class DetectorError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DetectorError(f"cannot read {path}: {error.strerror}") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise DetectorError(f"{path}: missing column {', '.join(missing)}")
    if len(rows) < 2:
        raise DetectorError(f"{path}: no data rows")
    if any(len(row) != len(header) for row in rows):
        raise DetectorError(f"{path}: a row has the wrong number of fields")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise DetectorError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise DetectorError(f"{path}: a field is not finite")
    table = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(table["time"]) < 0):
        raise DetectorError(f"{path}: time goes backwards")
    return table


def split_at_shift(table):
    """The run before ph1 moves, and the run after, split at v(shift)'s rise."""
    shift = table["v(shift)"]
    level = midlevel(shift)
    if np.ptp(shift) <= 0 or shift[0] > level:
        raise DetectorError("v(shift) does not start low and rise")
    index = int(np.argmax(shift > level))
    if index < 2 or len(shift) - index < 2:
        raise DetectorError("v(shift) rises at an end of the run")
    before = {name: values[:index] for name, values in table.items()}
    after = {name: values[index:] for name, values in table.items()}
    return before, after


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def midlevel(signal):
    return 0.5 * (signal.min() + signal.max())


def period_of(time, phase):
    edges = crossings(time, phase, midlevel(phase), rising=True)
    if len(edges) < 3:
        raise DetectorError("phase 0 has fewer than three rising edges")
    return float(np.median(np.diff(edges)))


def enable_time(time, enable):
    if enable[0] > midlevel(enable) or np.ptp(enable) <= 0:
        raise DetectorError("det_en does not start low and rise")
    return float(crossings(time, enable, midlevel(enable), rising=True)[0])


def integral(time, signal):
    steps = 0.5 * (signal[1:] + signal[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_mean(time, signal, start, stop):
    accumulated = integral(time, signal)
    if np.min(start) < time[0] or np.max(stop) > time[-1]:
        raise DetectorError("averaging window outside the run")
    return (np.interp(stop, time, accumulated) - np.interp(start, time, accumulated)) / (stop - start)


def final_readings(table, period, periods=FINAL_PERIODS):
    time = table["time"]
    stop = time[-1]
    start = stop - periods * period
    return {name: float(window_mean(time, table[f"v({name})"], start, stop)) for name in CHANNELS}


def offsets(readings):
    total = sum(readings[name] for name in CHANNELS)
    if total <= 0:
        raise DetectorError("the four readings do not add to a positive sum")
    return {name: 360.0 * readings[name] / total - 90.0 for name in CHANNELS}


def last_outside(table, period, final, start, band=BAND_DEG):
    """Latest centre after start of a one-period mean of any reading outside the band about its final value."""
    time = table["time"]
    total = sum(final[name] for name in CHANNELS)
    centre = time[(time >= time[0] + period / 2) & (time <= time[-1] - period / 2)]
    last = start
    for name in CHANNELS:
        moving = window_mean(time, table[f"v({name})"], centre - period / 2, centre + period / 2)
        error = 360.0 * (moving - final[name]) / total
        outside = centre[(np.abs(error) > band) & (centre >= start)]
        if len(outside):
            last = max(last, float(outside[-1]))
    return last


def settle_time(table, period, final, band=BAND_DEG):
    time = table["time"]
    start = enable_time(time, table["v(det_en)"])
    last = last_outside(table, period, final, start, band)
    window = time[-1] - FINAL_PERIODS * period
    if last > window:
        bound = window - start
        if bound * 1e6 <= SETTLE_LIMIT_US:
            raise DetectorError("the readings have not settled before the final window")
        return bound, False
    return last - start, True


def capacitance(time, phase, current, after, before):
    level = midlevel(phase)
    swing = np.ptp(phase)
    quarter = period_of(time, phase) / 4
    rises = crossings(time, phase, level, rising=True)
    falls = crossings(time, phase, level, rising=False)
    rises = rises[(rises - quarter >= after) & (rises + 3 * quarter <= before)]
    if len(rises) == 0 or swing <= 0:
        raise DetectorError("no whole phase 0 period in the window")
    rise = rises[-1]
    fall = falls[falls > rise][0]
    charge_rise = window_mean(time, current, rise - quarter, rise + quarter) * 2 * quarter
    charge_fall = window_mean(time, current, fall - quarter, fall + quarter) * 2 * quarter
    return float((charge_rise - charge_fall) / (2 * swing))


def load_change(table):
    time = table["time"]
    period = period_of(time, table["v(ph0)"])
    start = enable_time(time, table["v(det_en)"])
    arguments = (time, table["v(ph0)"], table["ph0_current"])
    off = capacitance(*arguments, after=time[0] + period / 2, before=start)
    on = capacitance(*arguments, after=time[-1] - FINAL_PERIODS * period, before=time[-1])
    return abs(on - off)


def frequency_output(table):
    time = table["time"]
    fout = table["v(fout)"]
    start = enable_time(time, table["v(det_en)"])
    supply = float(table["v(det_en)"][-1])
    before = time < start
    if not np.any(before):
        raise DetectorError("no samples before det_en rises")
    # counted after the slicers have had a microsecond to start
    after = time >= start + 1e-6
    low, high = 0.1 * supply, 0.9 * supply
    rises = crossings(time[after], fout[after], 0.5 * supply, rising=True)
    if len(rises) < 3:
        raise DetectorError("fout has fewer than three rising edges after det_en")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    window = time[after]
    edges = []
    for rising in (True, False):
        first = crossings(window, fout[after], low if rising else high, rising)
        second = crossings(window, fout[after], high if rising else low, rising)
        for edge in first:
            later = second[second > edge]
            if len(later):
                edges.append(later[0] - edge)
    if not edges or max(edges) > 0.25 / frequency:
        raise DetectorError("fout edges do not swing from 10% to 90% of vdd within a quarter period")
    return {"fout_freq_mhz": frequency * 1e-6, "fout_edge_ns": max(edges) * 1e9,
            "fout_off_mv": float(np.max(np.abs(fout[before]))) * 1e3}


def supply_currents(table, period):
    time = table["time"]
    current = table["supply_current"]
    start = enable_time(time, table["v(det_en)"])
    # whole periods, so the charge that the phases couple in cancels, ended
    # before the enable edge
    off = window_mean(time, current, start - 2 * period - 20e-9, start - 20e-9)
    on = window_mean(time, current, time[-1] - FINAL_PERIODS * period, time[-1])
    return {"supply_off_ua": float(off) * 1e6, "supply_on_ua": float(on) * 1e6}


def figures(table, shifted=None):
    period = period_of(table["time"], table["v(ph0)"])
    final = final_readings(table, period)
    settle, settled = settle_time(table, period, final)
    if not settled:
        # the last readings are not final: nothing else can be read from them
        return {"settle_us": settle * 1e6}
    result = {f"offset{name[3:]}_deg": value for name, value in offsets(final).items()}
    result["settle_us"] = settle * 1e6
    if shifted is not None:
        shifted_period = period_of(shifted["time"], shifted["v(ph0)"])
        moved = final_readings(shifted, shifted_period)
        # settled as the readings before the shift are, or the gain is not final
        if last_outside(shifted, shifted_period, moved, shifted["time"][0]) > (
                shifted["time"][-1] - FINAL_PERIODS * shifted_period):
            raise DetectorError("the readings after the shift have not settled before the final window")
        result["gain_mv_per_deg"] = 1e3 * (moved["det01"] - final["det01"]) / SHIFT_DEG
    result["load_change_ff"] = load_change(table) * 1e15
    result.update(frequency_output(table))
    result.update(supply_currents(table, period))
    for name, value in result.items():
        if not math.isfinite(value):
            raise DetectorError(f"{name} is not finite")
    return result
