import numpy as np
import pytest

from tools import loopgain, loopgain_post
from tools.waves import MeasureError


def stage(f, gain=2.0, f0=7e6, q=3.0, pole=20e6, drain=40e6, corner=300e3):
    """Inverting transconductor into a resonant load, gate and drain poles and a high-pass."""
    s = 1j * f / f0
    tank = 1 / (1 + s / q + s * s)
    poles = (1 + 1j * f / pole) * (1 + 1j * f / drain)
    return -gain * q * tank * (1j * f / corner) / (1 + 1j * f / corner) / poles


F = np.logspace(4, np.log10(3e8), 2001)


def test_quadrature_is_output_leading_input():
    h = stage(F)
    figures = loopgain.mode_gains(F, h)
    # -180 from the inversion, -90 from the tank near f0, a little more from the pole
    assert 6.0 < figures["quad_freq_mhz"] < 7.0
    i = np.argmin(abs(F - figures["quad_freq_mhz"] * 1e6))
    assert np.degrees(np.angle(h[i])) == pytest.approx(90, abs=1)
    assert figures["quad_gain"] == pytest.approx(abs(h[i]), rel=0.01)


def test_reverse_is_not_taken_for_quadrature():
    # the conjugate response lags where the true one leads
    figures = loopgain.mode_gains(F, np.conj(stage(F)))
    i = np.argmin(abs(F - figures["quad_freq_mhz"] * 1e6))
    assert np.degrees(np.angle(stage(F)[i])) == pytest.approx(-90, abs=1)


def test_gain_scales():
    low = loopgain.mode_gains(F, stage(F, gain=1.0))
    high = loopgain.mode_gains(F, stage(F, gain=2.0))
    assert high["quad_gain"] == pytest.approx(2 * low["quad_gain"], rel=1e-3)
    assert high["inphase_gain"] == pytest.approx(2 * low["inphase_gain"], rel=1e-3)


def test_known_crossings_of_a_pure_delay():
    f = np.linspace(1e6, 10e6, 901)
    h = 2.0 * np.exp(-2j * np.pi * f * 100e-9)
    # phase -360 f T: 0 at 10 MHz, 180 (-180) at 5 MHz, 90 (-270) at 7.5 MHz, -90 at 2.5 MHz
    assert loopgain.phase_crossings(f, h, 90.0)[0][0] == pytest.approx(7.5e6, rel=1e-3)
    assert loopgain.phase_crossings(f, h, -90.0)[0][0] == pytest.approx(2.5e6, rel=1e-3)
    assert loopgain.phase_crossings(f, h, 180.0)[0][0] == pytest.approx(5e6, rel=1e-3)


def test_worst_picks_in_both_orders():
    f = np.linspace(1e6, 10e6, 901)
    rising = (1 + f / 1e6) * np.exp(-2j * np.pi * f * 200e-9)
    falling = (20 - f / 1e6) * np.exp(-2j * np.pi * f * 200e-9)
    # +90 is reached twice (3.75 and 8.75 MHz): the smaller gain is kept
    for h in (rising, falling):
        hits = loopgain.phase_crossings(f, h, 90.0)
        assert len(hits) == 2
        assert loopgain.mode_gains(f, h)["quad_gain"] == pytest.approx(min(g for _, g in hits))
        assert loopgain.mode_gains(f, h)["antiphase_gain"] == pytest.approx(
            max(g for _, g in loopgain.phase_crossings(f, h, 180.0)))


def test_missing_mode_fails():
    f = np.linspace(1e6, 2e6, 11)
    with pytest.raises(MeasureError):
        loopgain.mode_gains(f, np.full(f.size, 2.0 + 0j))


def test_garbled_response_fails():
    with pytest.raises(MeasureError):
        loopgain.phase_crossings(F, np.full(F.size, np.nan + 0j), 90.0)
    with pytest.raises(MeasureError):
        loopgain.phase_crossings(F[::-1], stage(F), 90.0)


def test_capacitance_of_a_known_node():
    f = np.logspace(5, 8, 301)
    load = 1 / 5000 + 2j * np.pi * f * 12.9e-12
    assert loopgain.capacitance_at(f, load, 7e6) == pytest.approx(12.9e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        loopgain.capacitance_at(f, load, 1e9)


def write(path, name_re, name_im, f, values):
    lines = [f"frequency {name_re} {name_im}"]
    lines += [f"{a:.9e} {b.real:.9e} {b.imag:.9e}" for a, b in zip(f, values)]
    path.write_text("\n".join(lines) + "\n")


def test_post_prints_figures(tmp_path, capsys):
    write(tmp_path / "loopgain_rotating.dat", "stage_re", "stage_im", F, stage(F))
    # the even run has half the gain: its in-phase figure must come from it
    write(tmp_path / "loopgain_even.dat", "stage_re", "stage_im", F, stage(F, gain=1.0))
    write(tmp_path / "node.dat", "load_re", "load_im", F, 1 / 5000 + 2j * np.pi * F * 12.9e-12)
    assert loopgain_post.main(["--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    rotating = loopgain.mode_gains(F, stage(F))
    even = loopgain.mode_gains(F, stage(F, gain=1.0))
    assert float(out["quad_gain"]) == pytest.approx(rotating["quad_gain"], rel=1e-4)
    assert float(out["inphase_gain"]) == pytest.approx(even["inphase_gain"], rel=1e-4)
    assert float(out["inphase_gain"]) == pytest.approx(rotating["inphase_gain"] / 2, rel=1e-3)
    assert float(out["node_pf"]) == pytest.approx(12.9, rel=1e-3)
    # 33 uH with 12.9 pF
    assert float(out["lc_freq_mhz"]) == pytest.approx(7.714, rel=1e-3)


def test_post_fails_on_missing_file(tmp_path, capsys):
    write(tmp_path / "loopgain_rotating.dat", "stage_re", "stage_im", F, stage(F))
    write(tmp_path / "loopgain_even.dat", "stage_re", "stage_im", F, stage(F))
    assert loopgain_post.main(["--dir", str(tmp_path)]) == 1
    assert "node.dat" in capsys.readouterr().err


def test_post_fails_without_the_even_run(tmp_path, capsys):
    write(tmp_path / "loopgain_rotating.dat", "stage_re", "stage_im", F, stage(F))
    write(tmp_path / "node.dat", "load_re", "load_im", F, 1 / 5000 + 2j * np.pi * F * 12.9e-12)
    assert loopgain_post.main(["--dir", str(tmp_path)]) == 1
    assert "loopgain_even.dat" in capsys.readouterr().err
