import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import detector  # noqa: E402
from tools.detector import (  # noqa: E402
    CHANNELS, COLUMNS, RUN_COLUMNS, DetectorError, figures, read_table, split_at_shift,
)

FREQUENCY = 7e6
PERIOD = 1 / FREQUENCY
VDD = 1.2
ENABLE = 0.4e-6
STOP = 6.4e-6
# the bench's one run: ph1 moves 10 degrees at SHIFT_AT
SHIFT_AT = 38.1 * PERIOD
RUN_STOP = SHIFT_AT + 3e-6


def grid(seed=1, stop=STOP):
    rng = np.random.default_rng(seed)
    steps = 0.5e-9 * rng.uniform(0.3, 1.7, int(1.5 * stop / 0.5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def trapezoid(time, delay=0.0):
    phase = np.mod((time - delay) / PERIOD, 1.0)
    return VDD * np.interp(phase, [0, 0.25, 0.5, 0.75, 1.0], [0, 1, 1, 0, 0])


def square(time, frequency, edge=2e-9):
    phase = np.mod(time * frequency, 1.0) / frequency
    half = 0.5 / frequency
    return VDD * np.interp(phase, [0, edge, half, half + edge, 2 * half], [0, 1, 1, 0, 0])


def synthetic(spacings=(90, 90, 90, 90), tau=0.3e-6, load_off=10e-15, load_on=13e-15, seed=1,
              fout_frequency=FREQUENCY, fout_edge=2e-9, supply_off=2e-9, supply_on=150e-6, stop=STOP):
    time = grid(seed, stop)
    phase = trapezoid(time)
    enable = VDD * np.clip((time - ENABLE) / 3e-9 + 0.5, 0, 1)
    started = np.clip(time - ENABLE, 0, None)
    ripple = 5e-3 * np.sin(4 * np.pi * FREQUENCY * time)
    table = {"time": time, "v(det_en)": enable, "v(ph0)": phase}
    for name, spacing in zip(CHANNELS, spacings):
        final = VDD * spacing / 180
        table[f"v({name})"] = final * (1 - np.exp(-started / tau)) + ripple * (time > ENABLE)
    load = np.where(time < ENABLE, load_off, load_on)
    table["ph0_current"] = load * np.gradient(phase, time)
    table["v(fout)"] = np.where(time > ENABLE + 20e-9, square(time, fout_frequency, fout_edge), 0.0)
    # coupled charge that cancels over whole periods
    coupling = 1e-6 * np.sin(2 * np.pi * FREQUENCY * time)
    table["supply_current"] = np.where(time < ENABLE, supply_off, supply_on) + coupling
    return table


def shifted_run(spacings=(90, 90, 90, 90), moved=(100, 80, 90, 90), tau=0.3e-6, tau_shift=0.3e-6, shift_at=SHIFT_AT):
    """One run of the bench: the readings step from spacings to moved at shift_at."""
    table = synthetic(spacings, tau=tau, stop=RUN_STOP)
    time = table["time"]
    after = np.clip(time - shift_at, 0, None)
    for name, spacing, spacing_moved in zip(CHANNELS, spacings, moved):
        step = VDD * (spacing_moved - spacing) / 180
        table[f"v({name})"] = table[f"v({name})"] + step * (1 - np.exp(-after / tau_shift))
    table["v(shift)"] = np.clip((time - shift_at) / 1e-9 + 0.5, 0, 1)
    return table


def write(path, table, columns=COLUMNS):
    data = np.column_stack([table[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def test_no_offset_at_ninety_degrees():
    result = figures(synthetic())
    for name in CHANNELS:
        assert result[f"offset{name[3:]}_deg"] == pytest.approx(0, abs=1e-3)


def test_offsets_keep_channel_and_sign():
    result = figures(synthetic(spacings=(90, 91, 90, 89)))
    assert result["offset01_deg"] == pytest.approx(0, abs=1e-3)
    assert result["offset12_deg"] == pytest.approx(1, abs=1e-3)
    assert result["offset23_deg"] == pytest.approx(0, abs=1e-3)
    assert result["offset30_deg"] == pytest.approx(-1, abs=1e-3)


def test_offsets_cancel_supply_and_gain():
    table = synthetic(spacings=(91, 89, 90, 90))
    for name in CHANNELS:
        table[f"v({name})"] = 0.8 * table[f"v({name})"]
    result = figures(table)
    assert result["offset01_deg"] == pytest.approx(1, abs=1e-3)
    assert result["offset12_deg"] == pytest.approx(-1, abs=1e-3)


@pytest.mark.parametrize("tau", [0.2e-6, 0.5e-6])
def test_settle_of_one_exponential(tau):
    result = figures(synthetic(spacings=(90, 91, 90, 89), tau=tau))
    expected = tau * math.log(91 / 0.1)
    assert result["settle_us"] == pytest.approx(expected * 1e6, rel=0.02)


def test_gain_from_shifted_run():
    result = figures(*split_at_shift(shifted_run()))
    assert result["gain_mv_per_deg"] == pytest.approx(1e3 * VDD / 180, rel=1e-3)


def test_gain_sign_follows_spacing():
    result = figures(*split_at_shift(shifted_run(moved=(80, 100, 90, 90))))
    assert result["gain_mv_per_deg"] == pytest.approx(-1e3 * VDD / 180, rel=1e-3)


def test_split_keeps_the_first_readings_before_the_shift():
    before, after = split_at_shift(shifted_run(spacings=(91, 89, 90, 90), moved=(101, 79, 90, 90)))
    assert before["time"][-1] < SHIFT_AT <= after["time"][0]
    assert figures(before)["offset01_deg"] == pytest.approx(1, abs=1e-3)


def test_unsettled_shift_fails():
    with pytest.raises(DetectorError, match="after the shift have not settled"):
        figures(*split_at_shift(shifted_run(tau_shift=1.5e-6)))


def test_short_run_after_shift_fails():
    with pytest.raises(DetectorError, match="outside the run"):
        figures(*split_at_shift(shifted_run(shift_at=RUN_STOP - 5 * PERIOD)))


@pytest.mark.parametrize("shift, message", [
    (lambda time: np.zeros_like(time), "start low and rise"),
    (lambda time: np.ones_like(time), "start low and rise"),
    (lambda time: (time >= time[-1]).astype(float), "end of the run"),
])
def test_shift_that_does_not_rise_inside_the_run_fails(shift, message):
    table = shifted_run()
    table["v(shift)"] = shift(table["time"])
    with pytest.raises(DetectorError, match=message):
        split_at_shift(table)


def test_load_change():
    assert figures(synthetic())["load_change_ff"] == pytest.approx(3.0, abs=0.1)
    assert figures(synthetic(load_on=6e-15))["load_change_ff"] == pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("frequency", [7e6, 3.5e6, 14e6])
def test_fout_counts_its_frequency(frequency):
    result = figures(synthetic(fout_frequency=frequency))
    assert result["fout_freq_mhz"] == pytest.approx(frequency * 1e-6, rel=1e-4)


def test_fout_edge_and_rest():
    result = figures(synthetic(fout_edge=5e-9))
    # 10% to 90% of a linear 5 ns edge
    assert result["fout_edge_ns"] == pytest.approx(4.0, rel=0.02)
    assert result["fout_off_mv"] == pytest.approx(0, abs=1e-9)


def test_fout_high_while_disabled_is_read():
    table = synthetic()
    table["v(fout)"] = np.where(table["time"] < ENABLE, VDD, table["v(fout)"])
    assert figures(table)["fout_off_mv"] == pytest.approx(1e3 * VDD)


def test_fout_stuck_fails():
    table = synthetic()
    table["v(fout)"] = np.zeros_like(table["time"])
    with pytest.raises(DetectorError, match="fout"):
        figures(table)


def test_fout_without_full_swing_fails():
    table = synthetic()
    table["v(fout)"] = 0.7 * table["v(fout)"]
    with pytest.raises(DetectorError, match="fout edges"):
        figures(table)


@pytest.mark.parametrize("off, on", [(0.2e-6, 150e-6), (40e-6, 1e-6)])
def test_supply_current_on_and_off(off, on):
    result = figures(synthetic(supply_off=off, supply_on=on))
    assert result["supply_off_ua"] == pytest.approx(off * 1e6, rel=1e-3, abs=1e-3)
    assert result["supply_on_ua"] == pytest.approx(on * 1e6, rel=1e-3, abs=1e-3)


def test_unsettled_run_gives_only_a_lower_bound():
    result = figures(synthetic(tau=1.5e-6))
    # settling runs past the final window: the bound is window start less enable
    assert set(result) == {"settle_us"}
    assert result["settle_us"] > 4.0
    assert result["settle_us"] < STOP * 1e6


def test_unsettled_short_run_fails(monkeypatch):
    # a bound under the limit decides nothing
    monkeypatch.setattr(detector, "SETTLE_LIMIT_US", 10.0)
    with pytest.raises(DetectorError, match="settled"):
        figures(synthetic(tau=1.5e-6))


def test_enable_that_never_rises_fails():
    table = synthetic()
    table["v(det_en)"] = np.zeros_like(table["time"])
    with pytest.raises(DetectorError, match="det_en"):
        figures(table)


def test_table_round_trip(tmp_path):
    table = synthetic(spacings=(90, 91, 90, 89))
    result = figures(read_table(write(tmp_path / "detector.dat", table)))
    assert result["offset12_deg"] == pytest.approx(1, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DetectorError, match="cannot read"):
        read_table(tmp_path / "detector.dat")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "detector.dat", synthetic(), [name for name in COLUMNS if name != "v(det23)"])
    with pytest.raises(DetectorError, match="v\\(det23\\)"):
        read_table(path)


@pytest.mark.parametrize("text, message", [
    ("", "missing column"),
    (" ".join(COLUMNS) + "\n", "no data rows"),
    (" ".join(COLUMNS) + "\n" + "1 " * len(COLUMNS) + "\n" + "2 " * (len(COLUMNS) - 1) + "\n", "wrong number"),
    (" ".join(COLUMNS) + "\n" + "1 " * len(COLUMNS) + "\n" + "2 x" + " 2" * (len(COLUMNS) - 2) + "\n", "not a number"),
    (" ".join(COLUMNS) + "\n" + "1 " * len(COLUMNS) + "\n" + "2 nan" + " 2" * (len(COLUMNS) - 2) + "\n", "not finite"),
    (" ".join(COLUMNS) + "\n" + "2 " * len(COLUMNS) + "\n" + "1 " * len(COLUMNS) + "\n", "backwards"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "detector.dat"
    path.write_text(text)
    with pytest.raises(DetectorError, match=message):
        read_table(path)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "detector_post.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write(tmp_path / "detector.dat", shifted_run(spacings=(91, 89, 90, 90), moved=(101, 79, 90, 90)), RUN_COLUMNS)
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    values = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(values["offset01_deg"]) == pytest.approx(1, abs=1e-3)
    assert float(values["gain_mv_per_deg"]) == pytest.approx(1e3 * VDD / 180, rel=1e-3)
    assert set(values) == {"offset01_deg", "offset12_deg", "offset23_deg", "offset30_deg",
                           "settle_us", "gain_mv_per_deg", "load_change_ff", "fout_freq_mhz",
                           "fout_edge_ns", "fout_off_mv", "supply_off_ua", "supply_on_ua"}
    assert float(values["fout_freq_mhz"]) == pytest.approx(7.0, rel=1e-4)


def test_post_without_shift_column_fails(tmp_path):
    write(tmp_path / "detector.dat", shifted_run())
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "v(shift)" in completed.stderr
