import numpy as np
import pytest

from tools.power import efficiency
from tools.waves import MeasureError

VDD = 1.2
FREQ = 7e6
PERIOD = 1 / FREQ


def sine_ring(synth, amplitude=0.5, cycles=40.6):
    t = synth.time_grid(cycles * PERIOD, 0.3e-9)
    ph = [VDD / 2 + amplitude * np.sin(2 * np.pi * FREQ * t - k * np.pi / 2) for k in range(4)]
    return t, ph


def supply_current(t, average):
    # ripple larger than the mean, surges outside the last 20 cycles
    ripple = 3 * average * np.sin(2 * np.pi * FREQ * t + 0.3)
    surge = np.where((t < 10 * PERIOD) | (t > 40.2 * PERIOD), 1e-3, 0.0)
    return -(average + ripple + surge)


def test_sine_ring_with_mid_source_delivering(synth):
    t, ph = sine_ring(synth)
    i_vdd = supply_current(t, 125e-6)
    i_vmid = np.full_like(t, -20e-6) + supply_current(t, 0) * 0.5
    result = efficiency(t, ph, i_vdd, i_vmid, VDD)
    assert result["load_uw"] == pytest.approx(100.0, rel=1e-4)
    assert result["power_uw"] == pytest.approx(150.0, rel=1e-4)
    assert result["mid_uw"] == pytest.approx(12.0, rel=1e-4)
    assert result["eff_pct"] == pytest.approx(100 * 100 / 162, rel=1e-4)


def test_sine_ring_with_mid_source_absorbing(synth):
    t, ph = sine_ring(synth)
    result = efficiency(t, ph, supply_current(t, 125e-6), np.full_like(t, 20e-6), VDD)
    assert result["mid_uw"] == pytest.approx(-12.0, rel=1e-4)
    assert result["eff_pct"] == pytest.approx(100 * 100 / 150, rel=1e-4)


def test_load_about_given_mid_rail_and_resistor(synth):
    t, ph = sine_ring(synth)
    i_vdd = supply_current(t, 125e-6)
    zero = np.zeros_like(t)
    result = efficiency(t, ph, i_vdd, zero, VDD, vmid=0.5, r_load=2500)
    # 4 (A^2/2 + 0.1^2) / 2500
    assert result["load_uw"] == pytest.approx(4 * (0.125 + 0.01) / 2500 * 1e6, rel=1e-4)


def test_trapezoid_ring(synth):
    t, ph = synth.ring(cycles=40.6, rise=0.1, step=0.2e-9)
    result = efficiency(t, ph, supply_current(t, 400e-6 / VDD), np.zeros_like(t), VDD)
    # mean (v - vmid)^2 = (vdd/2)^2 (1 - 4 rise / 3)
    load = 4 * 0.36 * (1 - 0.4 / 3) / 5000
    assert result["load_uw"] == pytest.approx(load * 1e6, rel=1e-4)
    assert result["power_uw"] == pytest.approx(400.0, rel=1e-4)
    assert result["eff_pct"] == pytest.approx(100 * load / 400e-6, rel=1e-4)


def test_window_needs_whole_cycles(synth):
    t, ph = sine_ring(synth, cycles=15.5)
    with pytest.raises(MeasureError, match="20 whole cycles"):
        efficiency(t, ph, supply_current(t, 1e-4), np.zeros_like(t), VDD)


def test_no_power_delivered(synth):
    t, ph = sine_ring(synth)
    with pytest.raises(MeasureError, match="no power"):
        efficiency(t, ph, np.full_like(t, 1e-4), np.zeros_like(t), VDD)


def test_rejects_bad_load(synth):
    t, ph = sine_ring(synth)
    with pytest.raises(ValueError, match="r_load"):
        efficiency(t, ph, supply_current(t, 1e-4), np.zeros_like(t), VDD, r_load=0)
