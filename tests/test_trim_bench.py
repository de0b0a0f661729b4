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


def started_ring(synth, lows, highs):
    t_en, t_on = 0.5e-6, 21 / 7e6
    t, ph = synth.ring(cycles=50.5, lows=lows, highs=highs,
                       envelope=lambda t: np.select([t < t_en, t < t_on], [0.0, 0.5], 1.0))
    data = {name: v for name, v in zip(trim_bench.PHASES, ph)}
    data.update({
        "time": t,
        "v(en)": np.clip((t - t_en) / 20e-9 + 0.5, 0, 1) * 1.2,
        "i(vdd)": np.full_like(t, -400e-6 / 1.2),
        "i(vmid)": np.full_like(t, 5e-6),
    })
    return data


@pytest.mark.parametrize("lows, highs", [
    ([-0.036, 0.036, 0.0, -0.06], [1.236, 1.164, 1.2, 1.26]),
    ([-0.06, 0.0, 0.036, -0.036], [1.26, 1.2, 1.164, 1.236]),
])
def test_swing_printed_for_each_phase(synth, capsys, monkeypatch, lows, highs):
    figures = trim_bench.ring_figures(started_ring(synth, lows, highs), 1.2)
    figures["missed"] = 0
    monkeypatch.setattr(trim_bench, "run", lambda environment, extremes: (["codes: 1000 1000 1000 1000"], figures))
    assert trim_bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "codes: 1000 1000 1000 1000"
    printed = [line.split(" = ") for line in lines[1:]]
    names = [name for name, _ in printed]
    assert names.count("swing_high_pct") == 4 and names.count("swing_low_pct") == 4
    for name in ("freq_mhz", "spacing_err_deg", "eff_pct", "power_uw", "startup_us", "missed"):
        assert names.count(name) == 1
    high = [float(value) for name, value in printed if name == "swing_high_pct"]
    low = [float(value) for name, value in printed if name == "swing_low_pct"]
    assert high == pytest.approx([100 * value / 1.2 for value in highs], abs=1e-4)
    assert low == pytest.approx([100 * value / 1.2 for value in lows], abs=1e-4)
    assert dict(printed)["missed"] == "0"


def test_ring_figures_fail_out_of_order(synth):
    data = started_ring(synth, None, None)
    data["v(ph1)"], data["v(ph3)"] = data["v(ph3)"], data["v(ph1)"]
    with pytest.raises(trim_bench.BenchError, match="not in the order"):
        trim_bench.ring_figures(data, 1.2)


def test_held_extremes_are_the_specification_ends():
    assert sorted(trim_bench.EXTREMES) == [(1.08, -20.0), (1.32, 85.0)]


@pytest.mark.parametrize("spacing, every, held", [
    (0.99, False, False), (1.01, False, True), (0.2, True, True), (1.5, True, True),
])
def test_runs_held_at_the_ends(spacing, every, held):
    assert trim_bench.hold_at_extremes(spacing, every) is held


def test_unknown_option_fails():
    with pytest.raises(SystemExit):
        trim_bench.main(["--held"])


def test_model_parameters_from_a_known_ring():
    from tests.test_stage import ring_data

    data, _ = ring_data(g=520e-6, c=14.3e-12, cycles=24)
    data["i(vmid)"] = np.zeros_like(data["time"])
    steps = [[150e-15 * 2 ** bit for bit in range(4)] for _ in range(4)]
    # detector readings 2 mV above and below their phases' own 90 degrees
    readings = np.array([0.602, 0.598, 0.600, 0.600])
    params, freq = trim_bench.model_parameters(data, 1.2, [33e-6] * 4, steps, readings)
    assert freq == pytest.approx(7e6, rel=1e-4)
    assert params["C0_1"] == pytest.approx(14.3e-12 - 1.2e-12, rel=1e-3)
    assert params["G3"] == pytest.approx(520e-6, rel=1e-3)
    assert params["DOFF01"] == pytest.approx(0.002, abs=2e-5)
    assert params["DOFF12"] == pytest.approx(-0.002, abs=2e-5)
    assert params["DC2_3"] == 1.2e-12


def test_crossed_pairings_complete_the_ends():
    ends = sorted(trim_bench.EXTREMES + trim_bench.CROSSED)
    assert ends == [(1.08, -20.0), (1.08, 85.0), (1.32, -20.0), (1.32, 85.0)]


def test_inductor_ends_of_the_slow_and_fast_processes():
    assert trim_bench.INDUCTOR_ENDS["ss"] == ("freq_inductors_high_mhz", pytest.approx(1.03))
    assert trim_bench.INDUCTOR_ENDS["ff"] == ("freq_inductors_low_mhz", pytest.approx(0.97))
    assert "tt" not in trim_bench.INDUCTOR_ENDS


def test_the_die_on_another_board():
    params = {"L0": 33e-6, "RL0": 48.4, "L1": 33e-6, "RL1": 48.4, "G0": 5.2e-4, "TAU1": 3e-9, "DOFF01": 0.002}
    moved = trim_bench.on_board(params, [33.99e-6, 32.01e-6])
    assert moved["L0"] == 33.99e-6 and moved["L1"] == 32.01e-6
    # Q = 30 at 7 MHz follows each inductor
    assert moved["RL0"] == pytest.approx(2 * np.pi * 7e6 * 33.99e-6 / 30)
    assert moved["RL1"] == pytest.approx(2 * np.pi * 7e6 * 32.01e-6 / 30)
    assert moved["RL0"] > params["RL0"] > moved["RL1"]
    # the die's own figures stay, and the part it came from is untouched
    assert (moved["G0"], moved["TAU1"], moved["DOFF01"]) == (5.2e-4, 3e-9, 0.002)
    assert params["L0"] == 33e-6


DECK = "title\nv1 a 0 1\n.tran 2n 6.3u\n.end\n"


def test_limited_holds_the_step():
    assert ".tran 2n 6.3u 0 1n\n" in trim_bench.limited(DECK)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.limited(DECK.replace(".tran 2n 6.3u\n", ""))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.limited(DECK + ".tran 1n 2u\n")


def fake_ngspice(outcomes, decks):
    """ngspice stand-in: each call writes the next log text, and data once a run goes through."""
    def run(command, cwd, stdout, stderr):
        text = outcomes.pop(0)
        decks.append(open(command[-1]).read())
        stdout.write(text)
        if "too small" not in text:
            (cwd / "ring.dat").write_text("time v(ph0)\n0 0\n1e-9 0.1\n")
        return type("Status", (), {"returncode": 0})()
    return run


def test_simulate_runs_a_collapsed_step_again(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(trim_bench, "RETRIED", [])
    monkeypatch.setattr(trim_bench.subprocess, "run", fake_ngspice(
        ["doAnalyses: TRAN:  Timestep too small; time = 3.5e-06\n", "done\n"], decks))
    data = trim_bench.simulate(tmp_path, "ring", DECK, ["v(ph0)"])
    assert list(data["v(ph0)"]) == [0, 0.1]
    assert trim_bench.RETRIED == ["ring"]
    assert ".tran 2n 6.3u\n" in decks[0] and ".tran 2n 6.3u 0 1n\n" in decks[1]
    assert (tmp_path / "ring_limited.log").exists()


def test_simulate_fails_when_the_step_collapses_twice(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench, "RETRIED", [])
    stop = "doAnalyses: TRAN:  Timestep too small; time = 3.5e-06\nError: run simulation(s) aborted\n"
    monkeypatch.setattr(trim_bench.subprocess, "run", fake_ngspice([stop, stop], []))
    with pytest.raises(trim_bench.BenchError, match="ring"):
        trim_bench.simulate(tmp_path, "ring", DECK, ["v(ph0)"])


def test_simulate_does_not_retry_other_errors(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(trim_bench, "RETRIED", [])
    monkeypatch.setattr(trim_bench.subprocess, "run", fake_ngspice(["Error: unknown subckt\n"], decks))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.simulate(tmp_path, "ring", DECK, ["v(ph0)"])
    assert len(decks) == 1 and trim_bench.RETRIED == []


def test_loop_deck_takes_the_codes_and_inductors():
    values = [33e-6, 34e-6, 32e-6, 33.99e-6]
    text = trim_bench.loop_deck("header.spice", "cells.spice", (2, 0, 8, 15), values)
    assert ".include header.spice\n.include cells.spice\n" in text
    assert "$ROOT" not in text and "hyaquad_core.spice" not in text
    # code 2 is bit 1 high, least significant bit first
    assert "xdut en det_en lo hi lo lo lo lo lo lo lo lo lo hi hi hi hi hi\n" in text
    for k, value in enumerate(values):
        assert f"xboard{k} drv{k} ph{k} mid hyaquad_board lind={value:.6e}\n" in text
    # the header comes before the netlist, and both before the bench
    assert text.index("header.spice") < text.index("cells.spice") < text.index("xdut")


def test_loop_deck_fails_on_a_changed_bench(tmp_path, monkeypatch):
    original = trim_bench.LOOPGAIN_DECK.read_text()
    deck = tmp_path / "loopgain.sp"
    deck.write_text(original.replace("xboard3", "xboard_3"))
    monkeypatch.setattr(trim_bench, "LOOPGAIN_DECK", deck)
    with pytest.raises(trim_bench.BenchError, match="expected 4"):
        trim_bench.loop_deck("h", "n", (8, 8, 8, 8), [33e-6] * 4)
    deck.write_text(original.replace("xdut en det_en lo", "xdut en det_en lo lo"))
    with pytest.raises(trim_bench.BenchError, match="expected 1"):
        trim_bench.loop_deck("h", "n", (8, 8, 8, 8), [33e-6] * 4)


def test_condition_name():
    assert trim_bench.condition_name("held", 1.08, -20.0) == "held_1p08v_m20c"
    assert trim_bench.condition_name("loop", 1.32, 85.0) == "loop_1p32v_85c"


def stage_table(path, gain, degrees_at):
    """A stage response whose phase falls linearly in log f and passes
    `degrees_at` (degrees, Hz) pairs; its magnitude is `gain` throughout."""
    f = np.logspace(5, 8.5, 400)
    target, at = degrees_at
    phase = np.radians(target - 60.0 * np.log10(f / at))
    h = gain * np.exp(1j * phase)
    lines = ["frequency stage_re stage_im"] + [f"{x:.9e} {v.real:.9e} {v.imag:.9e}" for x, v in zip(f, h)]
    path.write_text("\n".join(lines) + "\n")


def fake_loop_ngspice(gains, decks):
    """ngspice stand-in for the loopgain deck: each run writes a rotating
    response that passes 90 degrees at 7 MHz and an even one that passes 0
    degrees at 20 MHz, with the next quadrature and in-phase gains."""
    def run(command, cwd, stdout, stderr):
        decks.append(open(command[-1]).read())
        quad, inphase = gains.pop(0)
        stage_table(cwd / "loopgain_rotating.dat", quad, (90.0, 7e6))
        stage_table(cwd / "loopgain_even.dat", inphase, (0.0, 20e6))
        stdout.write("done\n")
        return type("Status", (), {"returncode": 0})()
    return run


def test_loop_gains_known_answers_at_each_pairing(tmp_path, monkeypatch):
    decks = []
    # unequal gains, the larger in-phase first and then last
    for gains, pairings in (([(2.3, 0.9), (1.9, 0.6)], ((1.08, 85.0), (1.32, -20.0))),
                            ([(1.9, 0.6), (2.3, 0.9)], ((1.32, -20.0), (1.08, 85.0)))):
        monkeypatch.setattr(trim_bench.subprocess, "run", fake_loop_ngspice(list(gains), decks))
        found = trim_bench.loop_gains(tmp_path, HEADER, "cells.spice", (2, 2, 2, 2), [33e-6] * 4, pairings, "loop")
        assert list(found) == list(pairings)
        for (vdd, temp), (quad, inphase) in zip(pairings, gains):
            assert found[(vdd, temp)]["quad_gain"] == pytest.approx(quad, rel=1e-6)
            assert found[(vdd, temp)]["quad_freq_mhz"] == pytest.approx(7.0, rel=1e-3)
            assert found[(vdd, temp)]["inphase_gain"] == pytest.approx(inphase, rel=1e-6)
            assert found[(vdd, temp)]["inphase_freq_mhz"] == pytest.approx(20.0, rel=1e-3)
    # each run holds its own supply and temperature, and the codes
    header = (tmp_path / "loop_1p32v_m20c" / "header.spice").read_text()
    assert ".temp -20\n" in header and ".param vdd=1.32\n" in header
    assert all("xdut en det_en lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo\n" in deck for deck in decks)


def test_loop_gains_fail_on_an_error_or_a_missing_table(tmp_path, monkeypatch):
    def failing(command, cwd, stdout, stderr):
        stdout.write("Error: no such subcircuit\n")
        return type("Status", (), {"returncode": 0})()
    monkeypatch.setattr(trim_bench.subprocess, "run", failing)
    with pytest.raises(trim_bench.BenchError, match="loop_1p08v_85c"):
        trim_bench.loop_gains(tmp_path, HEADER, "n", (8, 8, 8, 8), [33e-6] * 4, ((1.08, 85.0),), "loop")

    def silent(command, cwd, stdout, stderr):
        stdout.write("done\n")
        return type("Status", (), {"returncode": 0})()
    monkeypatch.setattr(trim_bench.subprocess, "run", silent)
    (tmp_path / "x").mkdir()
    with pytest.raises(ValueError, match="no such file"):
        trim_bench.loop_gains(tmp_path / "x", HEADER, "n", (8, 8, 8, 8), [33e-6] * 4, ((1.08, 85.0),), "loop")
