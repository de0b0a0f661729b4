import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import timing_post  # noqa: E402
from tools.timing_post import COLUMNS, figures, pulse_window, resistance  # noqa: E402
from tools.waves import MeasureError, WaveError  # noqa: E402

VDD = 1.2
PERIOD = 1 / 7e6


def grid(stop=3e-6, step=0.1e-9):
    return np.arange(0.0, stop, step)


def gate(t, centres, width, vdd=VDD):
    """A pmos gate low for width around each centre, high elsewhere."""
    low = np.zeros_like(t, dtype=bool)
    for centre in centres:
        low |= np.abs(t - centre) < width / 2
    return np.where(low, 0.0, vdd)


def pair(t, angle_a=45.0, lag_a=2e-9, angle_b=40.0, lag_b=-3e-9, r_fw=60.0, r_up=40.0,
         logic=-10e-6, drive=-150e-6):
    """Bench signals with known answers: ina - inb a sine, drva pulsed around
    its troughs, drvb around its peaks, the inductor current a sine."""
    w = 2 * np.pi / PERIOD
    ina = VDD / 2 * (1 + np.sin(w * t))
    inb = VDD / 2 * (1 - np.sin(w * t))
    # troughs of ina - inb at 3/4 of each period, peaks at 1/4
    troughs = np.arange(0.75, 30) * PERIOD + lag_a
    peaks = np.arange(0.25, 30) * PERIOD + lag_b
    upa = gate(t, troughs, angle_a / 360 * PERIOD)
    upb = gate(t, peaks, angle_b / 360 * PERIOD)
    current = -4e-4 * np.sin(w * t)
    freewheel = (upa > VDD / 2) & (upb > VDD / 2)
    drva = np.where(upa < VDD / 2, VDD - r_up * current, VDD / 2)
    drvb = np.where(freewheel, drva + r_fw * current, VDD / 2)
    fg = np.where(freewheel, 1.7, 0.0)
    return {"time": t, "v(ina)": ina, "v(inb)": inb, "v(drva)": drva, "v(drvb)": drvb,
            "v(xdut.upa_g)": upa, "v(xdut.upb_g)": upb, "v(xdut.fg)": fg,
            "i(vdd)": np.full_like(t, logic), "i(vdrv)": np.full_like(t, drive),
            "i(l.xboarda.lind)": current}


def test_known_pair():
    result = figures(pair(grid()), VDD)
    assert result["window_deg"] == pytest.approx(45.0, abs=0.5)
    assert result["window_b_deg"] == pytest.approx(40.0, abs=0.5)
    assert result["lag_ns"] == pytest.approx(2.0, abs=0.1)
    assert result["lag_b_ns"] == pytest.approx(-3.0, abs=0.1)
    assert result["freq_mhz"] == pytest.approx(7.0, rel=1e-3)
    assert result["freewheel_ohm"] == pytest.approx(60.0, rel=0.02)
    assert result["pulse_ohm"] == pytest.approx(40.0, rel=0.02)
    assert result["logic_uw"] == pytest.approx(12.0, rel=1e-6)
    assert result["drive_uw"] == pytest.approx(180.0, rel=1e-6)


def test_angle_doubled_and_lag_sign():
    wide = figures(pair(grid(), angle_a=90.0, lag_a=-2e-9), VDD)
    assert wide["window_deg"] == pytest.approx(90.0, abs=0.5)
    assert wide["lag_ns"] == pytest.approx(-2.0, abs=0.1)


def test_pulse_on_the_wrong_half_lags_half_a_period():
    # drva's pulses put round the peaks of ina - inb instead of its troughs
    data = pair(grid())
    _, lag, period = pulse_window(data["time"], data["v(ina)"] - data["v(inb)"],
                                  data["v(xdut.upb_g)"], VDD)
    assert lag == pytest.approx(period / 2 - 3e-9, abs=0.1e-9)


def test_resistance_ignores_edge_samples():
    current = np.linspace(1e-4, 5e-4, 200)
    voltage = 50.0 * current
    voltage[:5] = 0.3
    assert resistance(voltage, current, np.ones(200, dtype=bool), 5e-5) == pytest.approx(50.0)


def test_resistance_needs_current():
    with pytest.raises(MeasureError):
        resistance(np.ones(50), np.full(50, 1e-6), np.ones(50, dtype=bool), 1e-4)


def test_missing_pulse_fails():
    data = pair(grid())
    data["v(xdut.upa_g)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError):
        figures(data, VDD)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        figures(pair(grid(stop=0.5e-6)), VDD)


def write_tables(folder, data):
    names = ["time"] + COLUMNS
    table = np.column_stack([data[name] for name in names])
    for run in ("corner", "cold", "hot"):
        with open(folder / f"timing_{run}.dat", "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, table)


def test_main_prints_drift(tmp_path, capsys):
    write_tables(tmp_path, pair(grid()))
    assert timing_post.main(["--vdd", "1.2", "--folder", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["lag_drift_ns"]) == pytest.approx(0.0, abs=0.05)
    assert float(out["window_deg"]) == pytest.approx(45.0, abs=0.5)


def test_main_garbled_table_fails(tmp_path, capsys):
    write_tables(tmp_path, pair(grid()))
    path = tmp_path / "timing_hot.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    assert timing_post.main(["--vdd", "1.2", "--folder", str(tmp_path)]) == 1
    assert "timing_post" in capsys.readouterr().err


def test_main_bad_vdd_fails(tmp_path):
    write_tables(tmp_path, pair(grid()))
    assert timing_post.main(["--vdd", "-1.2", "--folder", str(tmp_path)]) == 1
    assert timing_post.main(["--vdd", "one", "--folder", str(tmp_path)]) == 1


def test_main_missing_table_fails(tmp_path):
    write_tables(tmp_path, pair(grid()))
    (tmp_path / "timing_cold.dat").unlink()
    assert timing_post.main(["--vdd", "1.2", "--folder", str(tmp_path)]) == 1


def test_wave_error_is_a_value_error():
    assert issubclass(WaveError, ValueError)
