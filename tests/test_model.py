import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model  # noqa: E402
from tools.model import ModelError, run, write_params  # noqa: E402

L = 33e-6
C_MID = 13.05e-12 + 1.2e-12
NAMES = ("01", "12", "23", "30")


def every_stage(**values):
    return {f"{name}{k}": value for name, value in values.items() for k in range(4)}


def stage_phase(w, tau, g, rl, c=C_MID, inductance=L):
    # phi = pi - w TAU + arg H_LC, H_LC = 1 / (1 + (RL + j w L)(G + j w C))
    network = 1 / (1 + (rl + 1j * w * inductance) * (g + 1j * w * c))
    return np.pi - w * tau + np.angle(network)


def ring_frequency(tau, g, rl):
    w_lc = 1 / math.sqrt(L * C_MID)
    root = brentq(lambda w: 4 * stage_phase(w, tau, g, rl) - 2 * np.pi, w_lc / 3, 1.5 * w_lc, xtol=1e-9)
    return root / (2 * np.pi)


def spacings(figures):
    return [figures[f"spacing{name}_deg"] for name in NAMES]


def test_lossless_ring_at_lc_frequency(tmp_path):
    # The clamps square the lossless tank's phases; the finer step keeps the
    # bench's crossing interpolation well inside its 0.2 degree check.
    params = every_stage(TAU=0.0, G=1e-9, RL=0.0)
    params["STEP"] = 0.1
    figures = run(tmp_path, params)
    expected = 1 / (2 * math.pi * math.sqrt(L * C_MID))
    assert figures["freq_mhz"] * 1e6 == pytest.approx(expected, rel=1e-3)
    assert figures["measured_freq_mhz"] * 1e6 == pytest.approx(expected, rel=1e-3)
    for spacing in spacings(figures):
        assert abs(spacing - 90) < 0.05


def test_delay_and_losses_against_ring_condition(tmp_path):
    figures = run(tmp_path, every_stage(TAU=5e-9, G=534e-6, RL=48.4))
    expected = ring_frequency(5e-9, 534e-6, 48.4)
    assert figures["freq_mhz"] * 1e6 == pytest.approx(expected, rel=5e-4)
    doubled = ring_frequency(10e-9, 534e-6, 48.4)
    assert abs(figures["freq_mhz"] * 1e6 / doubled - 1) > 5e-4
    for spacing in spacings(figures):
        assert abs(spacing - 90) < 0.05


@pytest.mark.parametrize("stage", [0, 2])
def test_larger_node_gives_smaller_spacing(tmp_path, stage):
    figures = run(tmp_path, {f"C0_{stage}": 13.05e-12 + 300e-15})
    values = spacings(figures)
    assert sum(values) == pytest.approx(360, abs=0.01)
    for k, spacing in enumerate(values):
        if k == stage:
            assert spacing < 90
        else:
            assert spacing > 90


def test_trim_step_lowers_frequency_and_spacing(tmp_path):
    mid = run(tmp_path / "mid", {}, codes=(8, 8, 8, 8))
    step = run(tmp_path / "step", {}, codes=(9, 8, 8, 8))
    assert step["freq_mhz"] < mid["freq_mhz"]
    assert step["spacing01_deg"] < mid["spacing01_deg"]


def test_lossless_except_load_is_fully_efficient(tmp_path):
    params = every_stage(RL=0.0, G=1 / 5000)
    params.update(PINT=0.0, RLOAD=5000.0, VHI=100.0, VLO=100.0)
    figures = run(tmp_path, params)
    assert figures["eff_pct"] == pytest.approx(100, abs=0.5)
    assert figures["inductor_uw"] == 0


def test_write_params(tmp_path):
    path = tmp_path / "hyaquad_params.svh"
    write_params(path, {"VDD": 1.2, "L0": 33e-6, "DOFF01": -1e-3})
    assert path.read_text() == ".VDD(1.2),\n.L0(3.3e-05),\n.DOFF01(-0.001)\n"
    assert "STEP" in model.model_parameters()


@pytest.mark.parametrize("params", [{"VDDA": 1.2}, {"VDD": float("nan")}, {"VDD": "1.2"},
                                    {"VDD": float("inf")}, {"VDD": True}])
def test_write_params_refuses(tmp_path, params):
    with pytest.raises(ValueError):
        write_params(tmp_path / "hyaquad_params.svh", params)


def test_run_refuses_missing_source(tmp_path):
    with pytest.raises(ModelError, match="missing source"):
        run(tmp_path, {}, sources=("model/hyaquad.sv", tmp_path / "absent_tb.sv"))


def test_run_refuses_failed_check(tmp_path):
    with pytest.raises(ModelError, match="did not pass"):
        run(tmp_path, {"VDD": 0.0})
    assert "hyaquad_tb: FAIL" in (tmp_path / "hyaquad_tb.log").read_text()


def write_bench(tmp_path, name, body):
    path = tmp_path / f"{name}.sv"
    path.write_text(f"module {name};\n  initial begin\n{body}\n  end\nendmodule\n")
    return (path,)


def test_run_refuses_bench_that_fails(tmp_path):
    sources = write_bench(tmp_path, "failing_tb",
                          '    $display("freq_mhz = 7");\n    $display("failing_tb: FAIL");\n    $fatal(1);')
    with pytest.raises(ModelError, match="did not pass"):
        run(tmp_path, {}, top="failing_tb", sources=sources)


def test_run_refuses_unparsed_figure(tmp_path):
    sources = write_bench(tmp_path, "garbled_tb",
                          '    $display("freq_mhz = seven");\n    $display("garbled_tb: PASS");')
    with pytest.raises(ModelError, match="does not parse"):
        run(tmp_path, {}, top="garbled_tb", sources=sources)


def test_run_refuses_nan_figure(tmp_path):
    sources = write_bench(tmp_path, "nan_tb",
                          '    $display("freq_mhz = %g", 0.0 / 0.0);\n    $display("nan_tb: PASS");')
    with pytest.raises(ModelError, match="not finite"):
        run(tmp_path, {}, top="nan_tb", sources=sources)


def test_run_refuses_time_out(tmp_path):
    sources = write_bench(tmp_path, "endless_tb", "    forever #1;")
    with pytest.raises(ModelError, match="beyond"):
        run(tmp_path, {}, top="endless_tb", sources=sources, timeout=1)
