import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.trim_sequence import SequenceError, parse_log, run_readings, run_sequence  # noqa: E402

F_TARGET = 7e6
LSB = 150e-15
# Node capacitance at code 1000. With G = 300 uS one LSB moves its own
# spacing by 0.88 degree and the frequency by 0.12%, near the tester's
# nominal figures, and code 1000 rings at 6.982 MHz, 0.25% below the target
# as the drawn core does at tt; a common step of one LSB (0.49%) then
# leaves the aim of 0.5%.
C_MID = 13.67e-12 + 8 * LSB
G_NOMINAL = 300e-6
NAMES = ("01", "12", "23", "30")


def part(offsets=(0, 0, 0, 0), scale=(1, 1, 1, 1)):
    """Model overrides: bank k's steps scaled by scale[k] about code 1000, C0_k moved by offsets[k] of its LSBs."""
    params = {}
    for k in range(4):
        params[f"G{k}"] = G_NOMINAL
        for bit in range(4):
            params[f"DC{k}_{bit}"] = LSB * scale[k] * 2 ** bit
        params[f"C0_{k}"] = C_MID + (offsets[k] - 8) * LSB * scale[k]
    return params


def binary(codes):
    return " ".join(f"{code:04b}" for code in codes)


def within_aims(sequence):
    return sequence.worst_spacing_err_deg <= 1.0 and abs(sequence.freq_err_pct) <= 0.5


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_sequence(tmp_path_factory.mktemp("nominal"), part())


# readings

@pytest.mark.parametrize("freq, spacings", [
    (6.93e6, (92, 88, 91, 89)),
    (7.07e6, (88, 92, 89, 91)),
])
@pytest.mark.parametrize("gain", [1.0, 0.9])
def test_readings_give_spacings_and_frequency(tmp_path, freq, spacings, gain):
    figures = run_readings(tmp_path, [f"+freq={freq}", "+spacings=" + ",".join(map(str, spacings)),
                                      f"+gain={gain}"])
    assert figures["freq_hz"] == pytest.approx(freq, rel=1e-4)
    for name, spacing in zip(NAMES, spacings):
        assert abs(figures[f"spacing{name}_deg"] - spacing) < 0.01
    assert figures["read_us"] < 4.2


def test_readings_cancel_detector_gain(tmp_path):
    plusargs = ["+freq=7.07e6", "+spacings=92,88,91,89"]
    full = run_readings(tmp_path / "full", plusargs + ["+gain=1"])
    scaled = run_readings(tmp_path / "scaled", plusargs + ["+gain=0.9"])
    for name in NAMES:
        assert scaled[f"spacing{name}_deg"] == pytest.approx(full[f"spacing{name}_deg"], abs=1e-6)


@pytest.mark.parametrize("plusargs, why", [
    (["+volts=0.6,-0.01,0.6,0.6"], "det12 of -0.01 V is at or below zero"),
    (["+volts=0.6,0.6,0,0.6"], "det23 of 0 V is at or below zero"),
    (["+volts=0.6,0.6,0.6,1.25"], "det30 of 1.25 V is above the supply"),
    (["+nan=0"], "det01 of nan V is not finite"),
    (["+volts=0.45,0.45,0.45,0.45"], "detector sum 1.8000 V is outside 1.6 to 2.4 vdd"),
    (["+volts=0.75,0.75,0.75,0.75"], "detector sum 3.0000 V is outside 1.6 to 2.4 vdd"),
    (["+freq=0"], "no ph0 crossing within the count window"),
    (["+freq=2e6"], "of 17 ph0 crossings within the count window"),
])
def test_readings_fail_on_garbled_pins(tmp_path, plusargs, why):
    with pytest.raises(SequenceError, match=why.replace("(", r"\(")):
        run_readings(tmp_path, plusargs)


# sequence on the model

def test_nominal_part_lands_at_once(nominal):
    assert nominal.codes == (8, 8, 8, 8)
    assert len(nominal.reads) == 1 and nominal.steps == []
    assert nominal.missed == 0
    # the premise of the offset cases below: code 1000 runs 0.15 to 0.35% slow
    assert -0.35 < nominal.freq_err_pct < -0.15
    assert nominal.test_time_us == pytest.approx(14.0)
    assert "reads = 1" in nominal.lines


@pytest.mark.parametrize("offsets, landed", [
    ((2, 0, 0, 0), (6, 8, 8, 8)),
    ((2, 0, -1, 0), (6, 8, 9, 8)),
    ((-1, 0, 2, 0), (9, 8, 6, 8)),
    ((1, 1, 1, 1), (7, 7, 7, 7)),
])
def test_known_offsets_land_on_their_codes(tmp_path, offsets, landed):
    sequence = run_sequence(tmp_path, part(offsets))
    assert sequence.codes == landed, "\n".join(sequence.lines)
    assert f"codes = {binary(landed)}" in sequence.lines
    assert within_aims(sequence) and sequence.missed == 0
    assert 2 <= len(sequence.reads) <= 4
    assert f"reads = {len(sequence.reads)}" in sequence.lines
    assert sequence.test_time_us == pytest.approx(10 + 4 * len(sequence.reads))
    # each step lands on the codes of the read after it
    for step, read in zip(sequence.steps, sequence.reads[1:]):
        assert step.after == read.codes


@pytest.mark.parametrize("scale", [3.0, 1 / 3], ids=["steps_3x", "steps_third"])
@pytest.mark.parametrize("offsets", [(2, 0, 0, 0), (2, 0, -1, 0), (-1, 0, 2, 0), (1, 1, 1, 1)])
def test_off_nominal_sensitivity_lands_within_aims(tmp_path, scale, offsets):
    sequence = run_sequence(tmp_path, part(offsets, (scale,) * 4))
    assert within_aims(sequence), "\n".join(sequence.lines)
    assert sequence.missed == 0
    assert len(sequence.reads) <= 8


@pytest.mark.parametrize("scale, offsets", [
    ((0.4, 1, 2, 3), (2, -3, 1, 0)),
    ((3, 1 / 3, 1, 2), (-2, 4, 2, -1)),
])
def test_steps_that_differ_by_bank_land_within_aims(tmp_path, scale, offsets):
    sequence = run_sequence(tmp_path, part(offsets, scale))
    assert within_aims(sequence), "\n".join(sequence.lines)
    assert sequence.missed == 0
    assert len(sequence.reads) <= 10


def test_offset_beyond_the_bank_is_a_miss(tmp_path, nominal):
    # The target is the nominal part's own frequency, so that the code that
    # cancels the offset is exactly 8 + 10 on bank 1 with the others at 1000.
    target = nominal.reads[0].freq_hz
    sequence = run_sequence(tmp_path, part((0, -10, 0, 0)), f_target=target)
    assert sequence.missed == 1
    assert sequence.misses, "\n".join(sequence.lines)
    assert sequence.misses[-1] == (1, 18)
    assert "miss: bank 1 needs code 18, outside 0000..1111: not applied, bank 1 goes to 1111" in sequence.lines
    assert sequence.codes[1] == 15
    assert len(sequence.reads) <= 12


def test_reads_are_bounded(tmp_path):
    sequence = run_sequence(tmp_path, part((0, -10, 0, 0)), max_reads=3)
    assert len(sequence.reads) == 3
    assert sequence.missed == 1
    assert sequence.test_time_us == pytest.approx(22.0)


@pytest.mark.parametrize("params, why", [
    ({"DOFF12": -2.0}, "det12 of .* V is at or below zero"),
    ({f"TAU{k}": 1e-6 for k in range(4)}, "det01 of nan V is not finite"),
])
def test_garbled_model_reading_fails(tmp_path, params, why):
    with pytest.raises(SequenceError, match=why):
        run_sequence(tmp_path, {**part(), **params})
    log = (tmp_path / "trim_tester.log").read_text()
    assert "trim_tester: FAIL" in log and "trim_tester: PASS" not in log


# the log

GOOD_LOG = """\
read 1: codes 1000 1000 1000 1000 det 0.588479 0.603825 0.603825 0.603825 V spacing 88.2735 90.5755 90.5755 90.5755 deg freq 6.9656073 MHz
step 1: codes 1000 1000 1000 1000 -> 0110 1000 1000 1000
read 2: codes 0110 1000 1000 1000 det 0.599989 0.599989 0.599989 0.599989 V spacing 90.0000 90.0000 90.0000 90.0000 deg freq 6.9825130 MHz
codes = 0110 1000 1000 1000
reads = 2
steps = 1
worst_spacing_err_deg = 0.0000
freq_err_pct = -0.2498
missed = 0
test_time_us = 18.0
trim_tester: PASS
model/trim_tester.sv:432: $finish called at 18428568 (1ps)
"""


def test_log_parses():
    sequence = parse_log(GOOD_LOG)
    assert sequence.codes == (6, 8, 8, 8)
    assert [read.codes for read in sequence.reads] == [(8, 8, 8, 8), (6, 8, 8, 8)]
    assert sequence.reads[1].freq_hz == pytest.approx(6.982513e6)
    assert sequence.steps[0].before == (8, 8, 8, 8) and sequence.steps[0].after == (6, 8, 8, 8)
    assert sequence.missed == 0 and sequence.test_time_us == 18.0
    assert math.isclose(sequence.freq_err_pct, -0.2498)


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


@pytest.mark.parametrize("log, why", [
    (GOOD_LOG.split("codes = ")[0], "does not end with"),
    (without(GOOD_LOG, "missed"), "lacks missed"),
    (without(GOOD_LOG, "test_time_us"), "lacks test_time_us"),
    (GOOD_LOG.replace("codes = 0110 1000 1000 1000", "codes = 0110 1000 1000"), "codes line does not parse"),
    (GOOD_LOG.replace("codes = 0110 1000 1000 1000", "codes = 0110 1000 1020 1000"), "codes line does not parse"),
    (GOOD_LOG.replace("codes = 0110 1000 1000 1000", "codes = 6 8 8 8"), "codes line does not parse"),
    (GOOD_LOG.replace("codes = 0110 1000 1000 1000", "codes = 0111 1000 1000 1000"), "never read"),
    (GOOD_LOG.replace("reads = 2", "reads = 3"), "reads = 3 against 2"),
    (GOOD_LOG.replace("missed = 0", "missed = 2"), "neither 0 nor 1"),
    (GOOD_LOG.replace("freq_err_pct = -0.2498", "freq_err_pct = nan"), "not a finite figure"),
    (GOOD_LOG.replace("deg freq 6.9825130 MHz", "deg freq MHz"), "does not parse"),
    (GOOD_LOG.replace("trim_tester: PASS", "trim_tester: read 2: det12 of -1 V is at or below zero\ntrim_tester: FAIL"),
     "the tester failed"),
    ("", "does not end with"),
])
def test_log_without_its_lines_fails(log, why):
    with pytest.raises(SequenceError, match=why):
        parse_log(log)
