import os
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import ring_post
from tools.plot_phases import plot

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 1 / 7e6
T_EN, T_ON = 0.5e-6, 21 * PERIOD
NAMES = (["correct_order", "startup_us", "freq_mhz", "spacing_err_deg"] + ["swing_high_pct"] * 4
         + ["swing_low_pct"] * 4 + ["rail_high_pct"] * 4 + ["rail_low_pct"] * 4 + ["eff_pct", "power_uw", "drv_excursion_mv", "drv_over_mv", "drv_under_mv"])
HEADER = ["time", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(drv0)", "v(drv1)", "v(drv2)", "v(drv3)",
          "v(en)", "i(vdd)", "i(vmid)"]
LOWS = [-0.036, 0.036, 0.0, -0.06]
HIGHS = [1.236, 1.164, 1.2, 1.26]
# drv1 peaks 80 mV over vdd, drv3 dips 120 mV under vss
DRAIN_LOWS = [0.0, 0.05, 0.0, -0.12]
DRAIN_HIGHS = [1.2, 1.28, 1.15, 1.2]


def write_ring(synth, path, lags=(0, 90, 180, 270), header=HEADER):
    t, ph = synth.ring(cycles=50.5, lags=lags, lows=LOWS, highs=HIGHS,
                       envelope=lambda t: np.select([t < T_EN, t < T_ON], [0.0, 0.5], 1.0))
    columns = {f"v(ph{k})": v for k, v in enumerate(ph)}
    columns.update({f"v(drv{k})": synth.trapezoid(t, 7e6, 90 * k + 45, low, high)
                    for k, (low, high) in enumerate(zip(DRAIN_LOWS, DRAIN_HIGHS))})
    columns.update({
        "time": t,
        "v(en)": np.clip((t - T_EN) / 20e-9 + 0.5, 0, 1) * VDD,
        "i(vdd)": np.full_like(t, -400e-6 / VDD),
        "i(vmid)": np.full_like(t, 5e-6),
    })
    return synth.write_table(path, columns, header)


def run(argv, capsys):
    code = ring_post.main(argv)
    out, err = capsys.readouterr()
    pairs = [line.split(" = ") for line in out.splitlines()]
    figures = {}
    for name, text in pairs:
        figures.setdefault(name, []).append(text)
    return code, {name: texts[0] if len(texts) == 1 else texts for name, texts in figures.items()}, out, err


def test_figures_of_synthetic_ring(synth, tmp_path, capsys):
    path = write_ring(synth, tmp_path / "ring.dat")
    code, figures, out, _ = run(["--file", str(path), "--vdd", "1.2"], capsys)
    assert code == 0
    assert [line.split(" = ")[0] for line in out.splitlines()] == NAMES
    value = {name: float(text) for name, text in figures.items() if isinstance(text, str)}
    load = sum((high - low) ** 2 / 4 for low, high in zip(LOWS, HIGHS)) * (1 - 0.4 / 3) / 5000
    assert figures["correct_order"] == "1"
    assert value["startup_us"] == pytest.approx((T_ON - T_EN) * 1e6, abs=2e-3)
    assert value["freq_mhz"] == pytest.approx(7.0, rel=1e-6)
    assert value["spacing_err_deg"] == pytest.approx(0, abs=1e-6)
    assert [float(text) for text in figures["swing_high_pct"]] == pytest.approx([103, 97, 100, 105], abs=1e-4)
    assert [float(text) for text in figures["swing_low_pct"]] == pytest.approx([-3, 3, 0, -5], abs=1e-4)
    assert value["eff_pct"] == pytest.approx(100 * load / 400e-6, rel=1e-3)
    assert value["power_uw"] == pytest.approx(400, rel=1e-6)
    assert value["drv_excursion_mv"] == pytest.approx(120, abs=1e-3)
    assert value["drv_over_mv"] == pytest.approx(80, abs=1e-3)
    assert value["drv_under_mv"] == pytest.approx(120, abs=1e-3)


def test_environment_and_only(synth, tmp_path, capsys, monkeypatch):
    write_ring(synth, tmp_path / "ring.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    code, _, out, _ = run([], capsys)
    assert code == 0 and [line.split(" = ")[0] for line in out.splitlines()] == NAMES
    code, _, out, _ = run(["--only", "correct_order"], capsys)
    assert code == 0 and out == "correct_order = 1\n"


def test_only_order_needs_no_drains(synth, tmp_path, capsys):
    path = write_ring(synth, tmp_path / "ring.dat", header=HEADER[:5] + HEADER[9:])
    code, _, out, _ = run(["--file", str(path), "--vdd", "1.2", "--only", "correct_order"], capsys)
    assert code == 0 and out == "correct_order = 1\n"
    code, _, out, err = run(["--file", str(path), "--vdd", "1.2"], capsys)
    assert code != 0 and out == "" and "no column v(drv0), v(drv1), v(drv2), v(drv3)" in err


def test_r_load_option(synth, tmp_path, capsys):
    path = write_ring(synth, tmp_path / "ring.dat")
    _, base, _, _ = run(["--file", str(path), "--vdd", "1.2"], capsys)
    _, half, _, _ = run(["--file", str(path), "--vdd", "1.2", "--r-load", "2500"], capsys)
    assert float(half["eff_pct"]) == pytest.approx(2 * float(base["eff_pct"]), rel=1e-5)


def test_reverse_ring_prints_order_only(synth, tmp_path, capsys):
    path = write_ring(synth, tmp_path / "ring.dat", lags=(0, 270, 180, 90))
    code, _, out, _ = run(["--file", str(path), "--vdd", "1.2"], capsys)
    assert code == 0 and out == "correct_order = 0\n"


@pytest.mark.parametrize("argv, message", [
    (["--vdd", "1.2"], "no --file and no SIGNOFF_DIR"),
    (["--file", "absent.dat", "--vdd", "1.2"], "no such file"),
    (["--file", "{cases}/drains_missing_column.dat", "--vdd", "1.2"], "no column v(drv2)"),
    (["--file", "{cases}/missing_column.dat", "--vdd", "1.2"], "no column v(ph2), v(drv0)"),
    (["--file", "{cases}/drains_short_row.dat", "--vdd", "1.2"], "11 fields"),
    (["--file", "{cases}/drains_non_numeric.dat", "--vdd", "1.2"], "not a number"),
    (["--file", "{cases}/drains_nan.dat", "--vdd", "1.2"], "is nan"),
    (["--file", "{cases}/drains_time_backwards.dat", "--vdd", "1.2"], "does not increase"),
    (["--file", "{cases}/drains_empty.dat", "--vdd", "1.2"], "empty file"),
    (["--file", "{cases}/drains_header_only.dat", "--vdd", "1.2"], "0 data rows"),
    (["--file", "{cases}/missing_column.dat", "--vdd", "1.2", "--only", "correct_order"], "no column v(ph2)"),
    (["--file", "{cases}/short_row.dat", "--vdd", "1.2", "--only", "correct_order"], "7 fields"),
    (["--file", "{cases}/nan.dat", "--vdd", "1.2", "--only", "correct_order"], "is nan"),
    (["--file", "{cases}/nan.dat"], "no --vdd and no SIGNOFF_VDD"),
    (["--file", "{cases}/nan.dat", "--vdd", "one"], "vdd is not a number"),
    (["--file", "{cases}/nan.dat", "--vdd", "-1"], "vdd must be positive"),
])
def test_input_errors_exit_nonzero(argv, message, cases, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code, _, out, err = run([arg.format(cases=cases) for arg in argv], capsys)
    assert code != 0 and out == ""
    assert message in err


def test_short_record_exits_nonzero(synth, tmp_path, capsys):
    t, ph = synth.ring(cycles=50.5)
    columns = {f"v(ph{k})": v for k, v in enumerate(ph)}
    columns.update({f"v(drv{k})": v for k, v in enumerate(ph)})
    columns.update({"time": t, "v(en)": np.full_like(t, VDD), "i(vdd)": -np.ones_like(t), "i(vmid)": 0 * t})
    path = synth.write_table(tmp_path / "ring.dat", columns, HEADER)
    code, _, _, err = run(["--file", str(path), "--vdd", "1.2"], capsys)
    assert code != 0 and "en is already above" in err


def test_script_runs_from_project_root(synth, tmp_path):
    path = write_ring(synth, tmp_path / "ring.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, "tools/ring_post.py", "--only", "correct_order"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "correct_order = 1\n"
    done = subprocess.run([sys.executable, "tools/ring_post.py", "--file", "absent.dat"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_plot_is_800_by_400(synth, tmp_path):
    path = write_ring(synth, tmp_path / "ring.dat")
    out = tmp_path / "phases.png"
    plot(path, out)
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (800, 400)
