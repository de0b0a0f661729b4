import numpy as np
import pytest

from tools import model_bench, stage


def harmonics_fit(t, start, freq):
    v = np.sin(2 * np.pi * freq * t)
    try:
        for h in range(1, model_bench.HARMONICS + 1):
            stage.phasors(t, [v], h * freq, start, model_bench.CHAIN_CYCLES * h)
    except stage.MeasureError:
        return False
    return True


def test_harmonic_windows_end_inside_the_record():
    end = model_bench.CHAIN_US * 1e-6
    t = np.linspace(0, end, 20001)
    frequencies = np.linspace(6.5e6, 6.6e6, 41)
    # the last cycles counted back from the record's end: rounding carries
    # some harmonic windows past it
    assert not all(harmonics_fit(t, end - model_bench.CHAIN_CYCLES / f, f) for f in frequencies)
    for f in frequencies:
        start = model_bench.window_start(end, f)
        assert harmonics_fit(t, start, f)
        assert end - start == pytest.approx(model_bench.CHAIN_CYCLES / f, rel=1e-8)
