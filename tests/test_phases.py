import numpy as np
import pytest

from tools.phases import correct_order, frequency, spacing_error, spacings, startup_us, swing
from tools.waves import MeasureError

VDD = 1.2
FREQ = 7e6
PERIOD = 1 / FREQ


def chirp(t, f1, f2, t_switch):
    cycles = np.where(t < t_switch, f1 * t, f1 * t_switch + f2 * (t - t_switch))
    return VDD / 2 + 0.5 * np.sin(2 * np.pi * cycles)


def enable(t, at):
    return np.clip((t - at) / 20e-9 + 0.5, 0, 1) * VDD


def frozen(synth, t, v, lag, start):
    # held at its value for one period from start
    held = v.copy()
    inside = (t >= start) & (t < start + PERIOD)
    held[inside] = synth.trapezoid(np.array([start]), FREQ, lag, 0.0, VDD)[0]
    return held


def test_frequency_over_last_cycles(synth):
    t = synth.time_grid(6e-6, 0.2e-9)
    v = chirp(t, 5e6, 6.9e6, 2e-6)
    assert frequency(t, v, VDD, 20) == pytest.approx(6.9e6, rel=1e-6)
    assert frequency(t, v, VDD, 5, window=(0, 2e-6)) == pytest.approx(5e6, rel=1e-6)


def test_frequency_needs_whole_cycles(synth):
    t = synth.time_grid(2.5e-6, 0.2e-9)
    with pytest.raises(MeasureError, match="20 whole cycles need 21"):
        frequency(t, chirp(t, 7e6, 7e6, 0), VDD, 20)


def test_spacings_of_skewed_ring(synth):
    t, ph = synth.ring(lags=(0, 95, 178, 272))
    s = spacings(t, ph, VDD, 20)
    assert [s["s01"], s["s12"], s["s23"], s["s30"]] == pytest.approx([95, 83, 94, 88], abs=1e-6)
    assert sum(s.values()) == pytest.approx(360, abs=1e-9)


def test_spacings_of_ideal_ring_at_other_frequency(synth):
    t, ph = synth.ring(freq=6.5e6)
    assert list(spacings(t, ph, VDD, 20).values()) == pytest.approx([90] * 4, abs=1e-6)


@pytest.mark.parametrize("values, worst", [
    ([93, 86, 90, 91], 4),
    ([91, 90, 86, 93], 4),
    ([95, 88, 87, 90], 5),
    ([90, 87, 88, 95], 5),
])
def test_spacing_error_picks_worst(values, worst):
    assert spacing_error(values) == pytest.approx(worst)
    assert spacing_error(dict(zip(("s01", "s12", "s23", "s30"), values))) == pytest.approx(worst)


def test_spacing_error_rejects_short():
    with pytest.raises(ValueError):
        spacing_error([90, 90, 180])


def test_correct_order_of_ideal_ring(synth):
    assert correct_order(*synth.ring(), VDD) == 1


@pytest.mark.parametrize("lags", [(0, 270, 180, 90), (0, 180, 0, 180), (0, 180, 90, 270)])
def test_correct_order_rejects_wrong_rotation(synth, lags):
    assert correct_order(*synth.ring(lags=lags), VDD) == 0


def test_correct_order_needs_21_edges(synth):
    assert correct_order(*synth.ring(cycles=20.5), VDD) == 0
    assert correct_order(*synth.ring(cycles=21.5), VDD) == 1


def test_correct_order_at_rest_and_latched(synth):
    t = synth.time_grid(5e-6, 1e-9)
    rest = [np.full_like(t, VDD / 2)] * 4
    latched = [np.full_like(t, level) for level in (VDD, 0, VDD, 0)]
    assert correct_order(t, rest, VDD) == 0
    assert correct_order(t, latched, VDD) == 0


@pytest.mark.parametrize("fraction, expected", [(0.75, 0), (0.85, 1)])
def test_correct_order_needs_80pct_swing(synth, fraction, expected):
    low, high = VDD / 2 * (1 - fraction), VDD / 2 * (1 + fraction)
    t, ph = synth.ring(lows=[0, 0, low, 0], highs=[VDD, VDD, high, VDD])
    assert correct_order(t, ph, VDD) == expected


@pytest.mark.parametrize("cycle, expected", [(5, 1), (20, 0)])
def test_correct_order_looks_at_last_20_cycles(synth, cycle, expected):
    t, ph = synth.ring(cycles=30.5)
    ph[2] = frozen(synth, t, ph[2], 180, (cycle + 0.75) * PERIOD)
    assert correct_order(t, ph, VDD) == expected


def test_correct_order_rejects_double_crossing(synth):
    t, ph = synth.ring()
    ph[1] = synth.trapezoid(t, 2 * FREQ, 180, 0.0, VDD)
    assert correct_order(t, ph, VDD) == 0


def test_startup_waits_for_full_swing(synth):
    t_en, t_on = 0.5e-6, 21 * PERIOD
    t, ph = synth.ring(cycles=50.5, envelope=lambda t: np.select([t < t_en, t < t_on], [0.0, 0.5], 1.0))
    assert startup_us(t, ph, enable(t, t_en), VDD) == pytest.approx((t_on - t_en) * 1e6, abs=2e-3)


def test_startup_waits_for_order(synth):
    t_en = 0.5e-6
    t, ph = synth.ring(cycles=50.5)
    ph[2] = frozen(synth, t, ph[2], 180, 25.75 * PERIOD)
    assert startup_us(t, ph, enable(t, t_en), VDD) == pytest.approx((27 * PERIOD - t_en) * 1e6, abs=2e-3)


def test_startup_at_first_cycle(synth):
    t_en = 0.5e-6
    t, ph = synth.ring(cycles=30.5)
    assert startup_us(t, ph, enable(t, t_en), VDD) == pytest.approx((4 * PERIOD - t_en) * 1e6, abs=2e-3)


def test_startup_never_settles(synth):
    t, ph = synth.ring(cycles=40.5, lags=(0, 270, 180, 90))
    with pytest.raises(MeasureError, match="does not settle"):
        startup_us(t, ph, enable(t, 0.5e-6), VDD)
    t, ph = synth.ring(cycles=40.5, envelope=lambda t: np.exp((t - t[-1]) / (3 * PERIOD)))
    with pytest.raises(MeasureError, match="does not settle"):
        startup_us(t, ph, enable(t, 0.5e-6), VDD)


def test_startup_needs_enable_edge(synth):
    t, ph = synth.ring(cycles=40.5)
    with pytest.raises(MeasureError, match="already above"):
        startup_us(t, ph, np.full_like(t, VDD), VDD)
    with pytest.raises(MeasureError, match="never rises"):
        startup_us(t, ph, np.zeros_like(t), VDD)


@pytest.mark.parametrize("lows, highs, expected", [
    ([0.024, 0.06, 0.036, 0.012], [1.188, 1.14, 1.176, 1.164], (95.0, 5.0)),
    ([0.012, 0.036, 0.06, 0.024], [1.164, 1.176, 1.14, 1.188], (95.0, 5.0)),
    ([0.048, 0.012, 0.024, 0.036], [1.188, 1.176, 1.152, 1.164], (96.0, 4.0)),
    ([0.036, 0.024, 0.012, 0.048], [1.164, 1.152, 1.176, 1.188], (96.0, 4.0)),
])
def test_swing_picks_worst_phase(synth, lows, highs, expected):
    t, ph = synth.ring(lows=lows, highs=highs)
    assert swing(t, ph, VDD, 20) == pytest.approx(expected, abs=1e-9)
