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
STOP = 3e-6


def bench(settle=0.3e-6, nmos=40e-6, pmos=36e-6, gm_n=0.6e-3, gm_p=0.7e-3, bias=7e-6, off=10e-9):
    time = np.linspace(0, STOP, 3001)
    enable = VDD * np.clip((time - EN_RISE) / 5e-9, 0, 1)
    crossing = EN_RISE + 2.5e-9
    # current reaches 95% at crossing + settle and stays
    ramp = np.clip((time - crossing) / settle, 0, 1) * 0.95 + 0.05 * (time > crossing + settle)
    step = np.select([time < 1.8e-6, time < 2.4e-6], [0.0, -5e-3], 5e-3)
    table = {
        "time": time,
        "v(en)": enable,
        "v(vdd_bias)": np.full_like(time, VDD),
        "nmos1": nmos * ramp,
        "pmos1": pmos * ramp,
        "nmos0": nmos * ramp + gm_n * step,
        "pmos0": pmos * ramp - gm_p * step,
        "bias_current": np.where(time < EN_RISE, off, bias),
    }
    return table


def write(path, table, columns=COLUMNS):
    data = np.column_stack([table[name] for name in columns])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(columns), comments="")
    return path


def test_known_waveform():
    values = figures(bench())
    assert values["bias_start_us"] == pytest.approx(0.3, abs=0.005)
    assert values["stage_current_ua"] == pytest.approx(40, rel=1e-3)
    assert values["stage_pmos_current_ua"] == pytest.approx(36, rel=1e-3)
    assert values["stage_gm_ms"] == pytest.approx(1.3, rel=1e-3)
    assert values["bias_power_uw"] == pytest.approx(8.4, rel=1e-3)
    assert values["bias_off_nw"] == pytest.approx(12, rel=1e-3)


@pytest.mark.parametrize("nmos_settle, pmos_settle", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_start_is_the_later_device(nmos_settle, pmos_settle):
    table = bench(settle=nmos_settle)
    late = bench(settle=pmos_settle)
    table["pmos1"] = late["pmos1"]
    assert figures(table)["bias_start_us"] == pytest.approx(0.6, abs=0.005)


def test_gm_sign_follows_the_pair():
    # a pmos that rises with its gate would be a swapped sign in the bench
    values = figures(bench(gm_p=-0.7e-3))
    assert values["stage_gm_ms"] == pytest.approx(-0.1, abs=1e-3)


def test_dead_reference_fails():
    with pytest.raises(BiasError, match="did not start"):
        figures(bench(nmos=0.0))


def test_en_never_rising_fails():
    table = bench()
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(BiasError, match="never rises"):
        figures(table)


def test_short_run_fails():
    table = {name: values[:2000] for name, values in bench().items()}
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
    assert "stage_gm_ms = 1.3\n" in result.stdout
