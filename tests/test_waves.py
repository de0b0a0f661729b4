import numpy as np
import pytest

from tools.waves import MeasureError, WaveError, crossings, load, window_mean


def test_load_picks_named_columns(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text(" time            v(ph0)          i(vdd)         \n"
                    " 0.0e+00  1.0e-01 -2.0e-04 \n"
                    " 1.0e-09  3.0e-01 -4.0e-04 \n"
                    "\n"
                    " 3.0e-09  7.0e-01 -6.0e-04 \n")
    data = load(path, ["i(vdd)", "V(PH0)"])
    assert sorted(data) == ["V(PH0)", "i(vdd)", "time"]
    assert np.array_equal(data["time"], [0.0, 1e-9, 3e-9])
    assert np.array_equal(data["V(PH0)"], [0.1, 0.3, 0.7])
    assert np.array_equal(data["i(vdd)"], [-2e-4, -4e-4, -6e-4])


def test_load_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        load(tmp_path / "absent.dat", ["v(ph0)"])


@pytest.mark.parametrize("name, message", [
    ("missing_column.dat", r"no column v\(ph2\)"),
    ("short_row.dat", r"line 4: 7 fields, header has 8"),
    ("non_numeric.dat", r"line 5: 'O.6' is not a number"),
    ("nan.dat", r"line 3: v\(ph1\) is nan"),
    ("time_backwards.dat", r"line 5: time does not increase"),
    ("header_only.dat", r"0 data rows"),
    ("empty.dat", r"empty file"),
])
def test_load_rejects_garbled(cases, name, message):
    names = ["v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(en)", "i(vdd)", "i(vmid)"]
    with pytest.raises(WaveError, match=message):
        load(cases / name, names)


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [2.5])
    assert crossings(t, v, 2.0).size == 0


def test_crossings_of_sine_on_uneven_grid(synth):
    freq = 7e6
    t = synth.time_grid(5.2 / freq, 0.2e-9)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * freq * t)
    shift = np.arcsin(0.4) / (2 * np.pi * freq)
    rise = crossings(t, v, 0.8, "rise")
    fall = crossings(t, v, 0.8, "fall")
    assert np.allclose(rise, np.arange(6) / freq + shift, atol=1e-12)
    assert np.allclose(fall, (np.arange(5) + 0.5) / freq - shift, atol=1e-12)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_window_mean_on_uneven_grid(synth):
    t = synth.time_grid(1.0, 1e-3)
    assert window_mean(t, 3 * t, 0.25, 0.75) == pytest.approx(1.5, rel=1e-12)
    assert window_mean(t, np.sin(2 * np.pi * 10 * t) ** 2, 0.1, 0.6) == pytest.approx(0.5, rel=1e-4)


def test_window_mean_outside_record():
    with pytest.raises(MeasureError, match="outside"):
        window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
