import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.bias_post import COLUMNS, BiasError, figures, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
EN_RISE = 0.5e-6
STOP = 8e-6


def bench(settle=0.3e-6, pmos=77e-6, nmos=70e-6, supply=190e-6, sink=180e-6, imbalance=(2e-6, -3e-6),
          off=10e-9):
    time = np.linspace(0, STOP, 8001)
    enable = VDD * np.clip((time - EN_RISE) / 5e-9, 0, 1)
    crossing = EN_RISE + 2.5e-9
    # current reaches 95% at crossing + settle and stays
    ramp = np.clip((time - crossing) / settle, 0, 1) * 0.95 + 0.05 * (time > crossing + settle)
    table = {
        "time": time,
        "v(en)": enable,
        "v(vdd)": np.full_like(time, VDD),
        "supply": np.where(time < EN_RISE, off, supply * ramp),
        "sink": sink * ramp,
        "drain0": imbalance[0] * ramp,
        "drain2": imbalance[1] * ramp,
        "pmos1": pmos * ramp,
        "nmos3": nmos * ramp,
    }
    return table


def write(path, table, columns=COLUMNS):
    data = np.column_stack([table[name] for name in columns])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(columns), comments="")
    return path


def test_known_waveform():
    values = figures(bench())
    assert values["bias_start_us"] == pytest.approx(0.3, abs=0.005)
    assert values["stage_pmos_ua"] == pytest.approx(77, rel=1e-3)
    assert values["stage_nmos_ua"] == pytest.approx(70, rel=1e-3)
    assert values["drain_imbalance_ua"] == pytest.approx(3, rel=1e-3)
    assert values["rest_power_uw"] == pytest.approx(228, rel=1e-3)
    assert values["off_nw"] == pytest.approx(12, rel=1e-3)


@pytest.mark.parametrize("pmos_settle, nmos_settle", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_start_is_the_later_device(pmos_settle, nmos_settle):
    table = bench(settle=pmos_settle)
    late = bench(settle=nmos_settle)
    table["nmos3"] = late["nmos3"]
    assert figures(table)["bias_start_us"] == pytest.approx(0.6, abs=0.005)


def test_supply_does_not_set_the_start():
    # the bias lines and the fast-settle feeds are in the supply, not in the stage
    table = bench(settle=0.2e-6)
    table["supply"] = bench(settle=2e-6)["supply"]
    assert figures(table)["bias_start_us"] == pytest.approx(0.2, abs=0.005)


def test_late_excursion_sets_the_start():
    # a 10 ns dip of 20% at 2 us, after the current had settled
    table = bench(settle=0.2e-6)
    dip = (table["time"] > 2.0e-6) & (table["time"] < 2.01e-6)
    table["pmos1"] = np.where(dip, 0.8 * table["pmos1"], table["pmos1"])
    assert figures(table)["bias_start_us"] == pytest.approx(2.01 - 0.5025, abs=0.005)


@pytest.mark.parametrize("first, second", [(2e-6, -3e-6), (-3e-6, 2e-6)])
def test_imbalance_is_the_worse_drain(first, second):
    assert figures(bench(imbalance=(first, second)))["drain_imbalance_ua"] == pytest.approx(3, rel=1e-3)


def test_dead_reference_fails():
    with pytest.raises(BiasError, match="did not start"):
        figures(bench(nmos=0.0))


def test_en_never_rising_fails():
    table = bench()
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(BiasError, match="never rises"):
        figures(table)


def test_short_run_fails():
    table = {name: values[:6000] for name, values in bench().items()}
    with pytest.raises(BiasError, match="outside the run"):
        figures(table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BiasError, match="no such file"):
        read_table(tmp_path / "bias.dat")


@pytest.mark.parametrize("name, message", [
    ("bias_missing_column.dat", "no column"),
    ("bias_non_numeric.dat", "not a number"),
    ("bias_nan.dat", "is nan"),
    ("bias_short_row.dat", "fields, header has"),
    ("empty.dat", "empty file"),
])
def test_garbled_tables_fail(name, message):
    with pytest.raises(BiasError, match=message):
        read_table(CASES / name)


def test_post_script_fails_without_table(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bias_post.py")],
                            cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_script_prints_figures(tmp_path):
    write(tmp_path / "bias.dat", bench())
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bias_post.py")],
                            cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "stage_pmos_ua = 77\n" in result.stdout
