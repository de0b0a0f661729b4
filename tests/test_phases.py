import numpy as np
import pytest

from tools.phases import (
    correct_order, drain_excursion, frequency, rail_share, spacing_error, spacings, startup_us, swing,
)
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


@pytest.mark.parametrize("lows, highs, expected_low, expected_high", [
    ([0.024, 0.06, 0.036, 0.012], [1.188, 1.14, 1.176, 1.164], [2, 5, 3, 1], [99, 95, 98, 97]),
    ([0.012, 0.036, 0.06, 0.024], [1.164, 1.176, 1.14, 1.188], [1, 3, 5, 2], [97, 98, 95, 99]),
    ([-0.024, 0.012, -0.06, 0.0], [1.26, 1.2, 1.32, 1.236], [-2, 1, -5, 0], [105, 100, 110, 103]),
])
def test_swing_of_each_phase_in_order(synth, lows, highs, expected_low, expected_high):
    t, ph = synth.ring(lows=lows, highs=highs)
    high, low = swing(t, ph, VDD, 20)
    assert high == pytest.approx(expected_high, abs=1e-9)
    assert low == pytest.approx(expected_low, abs=1e-9)


@pytest.mark.parametrize("switch, expected", [(9.5, (100, 0)), (12.0, (97.5, 2.5))])
def test_swing_is_the_mean_of_the_last_20_cycles(synth, switch, expected):
    # half swing until the switch; the window starts at the tenth ph0 edge
    t, ph = synth.ring(cycles=30.5, envelope=lambda t: np.where(t < switch * PERIOD, 0.5, 1.0))
    high, low = swing(t, ph, VDD, 20)
    assert high == pytest.approx([expected[0]] * 4, abs=1e-9)
    assert low == pytest.approx([expected[1]] * 4, abs=1e-9)


def test_swing_needs_four_phases(synth):
    t, ph = synth.ring()
    with pytest.raises(ValueError, match="four phases"):
        swing(t, ph[:3], VDD, 20)


def test_rail_share_of_a_trapezoid(synth):
    # flat for 0.4 of the period at each rail, and 5% of each 0.1-period ramp
    t, ph = synth.ring()
    high, low = rail_share(t, ph, VDD, 20)
    assert high == pytest.approx([41] * 4, abs=1e-6)
    assert low == pytest.approx([41] * 4, abs=1e-6)


@pytest.mark.parametrize("highs, expected", [
    ([1.32, 1.2, 1.2, 1.2], [20 * 0.12 / 1.32, 41, 41, 41]),
    ([1.2, 1.2, 1.2, 1.32], [41, 41, 41, 20 * 0.12 / 1.32]),
])
def test_rail_share_leaves_out_tops_past_the_band(synth, highs, expected):
    # a top at 110% of vdd only crosses the band on its ramps, 0.12 V of 1.32 V each
    t, ph = synth.ring(lows=[0.0] * 4, highs=highs)
    high, low = rail_share(t, ph, VDD, 20)
    # the sampled corners of the trapezoid cost a few 1e-5 %
    assert high == pytest.approx(expected, abs=1e-3)
    assert low == pytest.approx([40 + 20 * 0.06 / highs_k for highs_k in highs], abs=1e-3)


def test_rail_share_counts_lows_below_vss(synth):
    # a low at -2% of vdd is within the band: flat 40%, and 0.084 V of each 1.224 V ramp
    t, ph = synth.ring(lows=[-0.024, 0.0, 0.0, 0.0], highs=[1.2] * 4)
    high, low = rail_share(t, ph, VDD, 20)
    assert low == pytest.approx([40 + 20 * 0.084 / 1.224, 41, 41, 41], abs=1e-6)
    assert high[0] == pytest.approx(40 + 20 * 0.06 / 1.224, abs=1e-6)


def test_rail_share_fails_on_bad_input(synth):
    t, ph = synth.ring()
    with pytest.raises(ValueError, match="four phases"):
        rail_share(t, ph[:3], VDD, 20)
    ph[2] = ph[2].copy()
    ph[2][100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        rail_share(t, ph, VDD, 20)


def drains(synth, t, lows, highs):
    return [synth.trapezoid(t, FREQ, 90 * k + 45, low, high) for k, (low, high) in enumerate(zip(lows, highs))]


@pytest.mark.parametrize("lows, highs, expected", [
    ([-0.05, 0.0, -0.2, 0.1], [1.35, 1.2, 1.25, 1.0], (200, 150, 200)),
    ([-0.2, 0.1, -0.05, 0.0], [1.25, 1.0, 1.35, 1.2], (200, 150, 200)),
    ([0.0, -0.03, 0.1, 0.05], [1.2, 1.3, 1.1, 1.24], (100, 100, 30)),
    ([0.05, 0.1, -0.03, 0.0], [1.24, 1.1, 1.3, 1.2], (100, 100, 30)),
])
def test_drain_excursion_past_both_rails(synth, lows, highs, expected):
    t, ph = synth.ring()
    figures = drain_excursion(t, ph[0], drains(synth, t, lows, highs), VDD, 20)
    assert list(figures) == ["drv_excursion_mv", "drv_over_mv", "drv_under_mv"]
    assert list(figures.values()) == pytest.approx(expected, abs=1e-6)


def test_drain_excursion_within_rails_is_zero(synth):
    t, ph = synth.ring()
    figures = drain_excursion(t, ph[0], drains(synth, t, [0.02] * 4, [1.15] * 4), VDD, 20)
    assert list(figures.values()) == [0, 0, 0]


@pytest.mark.parametrize("cycle, expected", [(5, 0), (15, 500)])
def test_drain_excursion_looks_at_last_20_cycles(synth, cycle, expected):
    t, ph = synth.ring(cycles=30.5)
    drv = drains(synth, t, [0.0] * 4, [VDD] * 4)
    spike = (t > (cycle + 0.3) * PERIOD) & (t < (cycle + 0.4) * PERIOD)
    drv[3] = np.where(spike, VDD + 0.5, drv[3])
    figures = drain_excursion(t, ph[0], drv, VDD, 20)
    assert figures["drv_over_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["drv_under_mv"] == 0


def test_drain_excursion_rejects_missing_or_garbled(synth):
    t, ph = synth.ring()
    drv = drains(synth, t, [0.0] * 4, [VDD] * 4)
    with pytest.raises(ValueError, match="four drains"):
        drain_excursion(t, ph[0], drv[:3], VDD, 20)
    with pytest.raises(ValueError, match="length"):
        drain_excursion(t, ph[0], [v[:-5] for v in drv], VDD, 20)
    drv[1] = np.where(t > 2e-6, np.nan, drv[1])
    with pytest.raises(ValueError, match="not finite"):
        drain_excursion(t, ph[0], drv, VDD, 20)
    with pytest.raises(MeasureError, match="whole cycles"):
        drain_excursion(t, np.zeros_like(t), drains(synth, t, [0.0] * 4, [VDD] * 4), VDD, 20)
