import numpy as np
import pytest

from tools import model_bench, stage
from tools.trim_bench import BenchError
from tools.waves import MeasureError

F = 7e6
W = 2 * np.pi * F
L = 33e-6
R = 48.4
VDD = 1.2


def grid(cycles=12, points=400):
    return np.linspace(0, cycles / F, cycles * points + 1)


def sine(t, amplitude, lag_s, dc=0.6):
    # rises through dc at t = lag_s
    return dc + amplitude * np.sin(W * (t - lag_s))


def test_phasors_amplitude_and_phase():
    t = grid()
    late, early = stage.phasors(t, [sine(t, 0.5, 10e-9), sine(t, 0.3, -5e-9)], F, 1 / F, 10)
    assert abs(late) == pytest.approx(0.5, rel=1e-4)
    assert abs(early) == pytest.approx(0.3, rel=1e-4)
    # a later signal has the smaller angle
    assert np.angle(late / early) == pytest.approx(-W * 15e-9, abs=1e-4)


def test_phasors_fail_past_the_record_and_on_nan():
    t = grid()
    with pytest.raises(MeasureError):
        stage.phasors(t, [sine(t, 0.5, 0)], F, 3 / F, 10)
    bad = sine(t, 0.5, 0)
    bad[100] = np.nan
    with pytest.raises(ValueError):
        stage.phasors(t, [bad], F, 1 / F, 10)


@pytest.mark.parametrize("tau", [3e-9, -2e-9])
def test_delay_of_an_inverting_driver(tau):
    stage_input = 0.9 * np.exp(1j * 0.3)
    # the drain inverts and lags by w tau
    drain = -0.7 * stage_input * np.exp(-1j * W * tau)
    assert stage.delay(drain, stage_input, F) == pytest.approx(tau, rel=1e-9)


def test_node_admittance_known_node():
    g, c = 530e-6, 14.2e-12
    y = g + 1j * W * c
    drain = 0.73
    phase = drain / (1 + (R + 1j * W * L) * y)
    found = stage.node_admittance(phase, drain, L, R, F)
    assert found.real == pytest.approx(g, rel=1e-9)
    assert found.imag / W == pytest.approx(c, rel=1e-9)
    # a swapped drain and phase gives nothing like it
    swapped = stage.node_admittance(drain, phase, L, R, F)
    assert abs(swapped.real - g) > 0.5 * g


def ring_data(g=530e-6, c=14.2e-12, cycles=14):
    """Fundamentals of a ring of four equal stages at F, with supply and drain powers."""
    t = grid(cycles)
    y = g + 1j * W * c
    h = 1 / (1 + (R + 1j * W * L) * y)
    drive = 0.73
    data = {"time": t}
    for k in range(4):
        # ph[k] 90 degrees ahead of ph[k+1]; the drain leads its phase by -arg h
        phase_angle = -k * np.pi / 2
        drain = drive * np.exp(1j * (phase_angle - np.angle(h)))
        ph = drain * h
        current = ph * y
        data[f"v(ph{k})"] = 0.6 + abs(ph) * np.cos(W * t + np.angle(ph))
        data[f"v(drv{k})"] = 0.6 + abs(drain) * np.cos(W * t + np.angle(drain))
        data[f"i(l.xboard{k}.lind)"] = abs(current) * np.cos(W * t + np.angle(current))
    data["i(vdd)"] = np.full_like(t, -700e-6 / VDD)
    return data, h


def test_characterise_recovers_the_node():
    data, h = ring_data()
    result = stage.characterise(data["time"], data, VDD, F, 2 / F, 10, [L] * 4, [R] * 4, free=range(4))
    for k in range(4):
        assert result["g"][k] == pytest.approx(530e-6, rel=1e-3)
        assert result["c"][k] == pytest.approx(14.2e-12, rel=1e-3)
    # the stage phase pi - w tau + arg h is 90 degrees here
    tau = (np.pi + np.angle(h) - np.pi / 2) / W
    assert result["tau"][0] == pytest.approx(tau, rel=1e-3)
    assert result["kdrv"] == pytest.approx(0.73 / (2 * VDD / np.pi), rel=1e-3)


def test_characterise_fails_without_a_ring():
    data, _ = ring_data()
    data["v(ph2)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(MeasureError):
        stage.characterise(data["time"], data, VDD, F, 2 / F, 10, [L] * 4, [R] * 4, free=range(4))


def test_first_fall():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1.2e-6, 1.2, 0.0)
    assert stage.first_fall(t, v, 0.6, 0.1e-6) == pytest.approx(1.2e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        stage.first_fall(t, v, 0.6, 1.5e-6)


def test_step_dnl_known_answers():
    even = 7.25 - 0.03 * np.arange(16)
    assert model_bench.step_dnl(even) == pytest.approx(0.0, abs=1e-12)
    # bits 1 and 2 swapped: weights 1, 4, 2, 8
    codes = np.arange(16)
    swapped = (codes & 1) + 4 * ((codes >> 1) & 1) + 2 * ((codes >> 2) & 1) + 8 * ((codes >> 3) & 1)
    assert model_bench.step_dnl(7.25 - 0.03 * swapped) == pytest.approx(4.0, rel=1e-9)
    # one step of half the mean, either way round
    first = np.concatenate(([7.25, 7.235], 7.235 - 0.03 * np.arange(1, 15)))
    last = np.concatenate((7.25 - 0.03 * np.arange(15), [7.25 - 0.03 * 14 - 0.015]))
    assert model_bench.step_dnl(first) == pytest.approx(model_bench.step_dnl(last))
    assert model_bench.step_dnl(first) > 0.45
    with pytest.raises(BenchError):
        model_bench.step_dnl(even[::-1])


def test_bank_steps_from_the_table():
    data = {}
    for index, code in enumerate(model_bench.CODES):
        for k in range(4):
            data[f"cap{index}_{k}"] = np.array([12e-12 + code * (150e-15 + k * 1e-15)])
    c, steps = model_bench.bank_steps(data)
    assert steps[2][0] == pytest.approx(152e-15)
    assert steps[1][3] == pytest.approx(8 * 151e-15)
    data["cap2_3"] = np.array([11.9e-12])
    with pytest.raises(BenchError):
        model_bench.bank_steps(data)


def test_model_parameters_take_the_large_signal_excess():
    small = np.array([[12.0e-12 + 150e-15 * code] * 4 for code in model_bench.CODES])
    steps = np.array([[150e-15 * 2 ** bit for bit in range(4)]] * 4)
    result = {"c": {0: 14.4e-12, 2: 14.2e-12}, "tau": {0: 3e-9, 2: 4e-9}, "g": {0: 520e-6, 2: 540e-6},
              "kdrv": 0.96, "vhi": 0.22, "vlo": 0.25, "pint": 160e-6}
    params = model_bench.parameters(result, small, steps, 1.2, 33e-6, 1.1e-6)
    # code 1000 small-signal is 13.2 pF; the chain reads 1.1 pF more
    assert params["C0_3"] == pytest.approx(12.0e-12 + 1.1e-12)
    assert params["TAU1"] == pytest.approx(3.5e-9)
    assert params["G2"] == pytest.approx(530e-6)
    assert params["TGROW"] == pytest.approx(2 * 14.3e-12 / 530e-6)


def test_chain_source_forms():
    plain = model_bench.chain_source(1.2, 7e6)
    assert plain.startswith("bs1 s1 0 v = 0.6 + ") and "sin(4.398229715e+07*time)" in plain
    shaped = model_bench.chain_source(1.2, 7e6, [0.6 + 0j, 0.9 * np.exp(1j * 0.2), 0.05 + 0j])
    # ph1 is ph0 a quarter period later: the fundamental's angle falls by pi/2, the second's by pi
    assert "0.900000*cos(4.398229715e+07*time+(-1.370796))" in shaped
    assert "0.050000*cos(8.796459430e+07*time+(-3.141593))" in shaped
