import numpy as np
import pytest

from tools import trim_bench

HEADER = """* tt
.lib models mos_tt
.temp 27
.param vdd=1.32
"""


def test_conditions_replace_temperature_and_supply():
    text = trim_bench.conditions(HEADER, 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert "1.32" not in text


def test_conditions_keep_the_corner():
    assert trim_bench.conditions(HEADER) == HEADER


def test_conditions_fail_without_the_lines():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.conditions(HEADER.replace(".temp 27\n", ""), 27, 1.2)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.conditions(HEADER + ".param vdd=1.08\n", 27, 1.2)


def test_inductors_nominal_and_drawn():
    assert trim_bench.inductors("") == [33e-6] * 4
    assert trim_bench.inductors(None) == [33e-6] * 4
    drawn = np.array(trim_bench.inductors("7"))
    assert np.all(np.abs(drawn / 33e-6 - 1) <= 0.03)
    assert len(set(drawn)) == 4
    # fixed seeds repeat, other seeds differ
    assert trim_bench.inductors("7") == trim_bench.inductors("7")
    assert trim_bench.inductors("7") != trim_bench.inductors("8")


def test_bits_are_least_significant_first():
    assert trim_bench.bits([8, 1, 0, 15]).split() == (
        ["lo", "lo", "lo", "hi"] + ["hi", "lo", "lo", "lo"] + ["lo"] * 4 + ["hi"] * 4)


def test_spacings_from_detector():
    vdd = 1.2
    # XOR averages vdd x spacing / 180
    d = vdd * np.array([92.0, 88.0, 91.0, 89.0]) / 180
    assert trim_bench.spacings_from_detector(d) == pytest.approx([92, 88, 91, 89])
    # gain and supply cancel
    assert trim_bench.spacings_from_detector(2 * d) == pytest.approx([92, 88, 91, 89])
    with pytest.raises(trim_bench.BenchError):
        trim_bench.spacings_from_detector(np.array([0.6, 0.6, 0.0, 0.6]))
