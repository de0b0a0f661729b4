import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tools.model import INCLUDE, ModelError, icarus, read_figures, write_params

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
TESTER_SOURCES = (MODEL / "hyaquad.sv", MODEL / "trim_tester.sv")
READINGS_SOURCES = (MODEL / "tester_readings_tb.sv",)

NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
CODES = r"([01]{4}) ([01]{4}) ([01]{4}) ([01]{4})"
READ = re.compile(rf"^read (\d+): codes {CODES} det {NUMBER} {NUMBER} {NUMBER} {NUMBER} V "
                  rf"spacing {NUMBER} {NUMBER} {NUMBER} {NUMBER} deg freq {NUMBER} MHz$")
STEP = re.compile(rf"^step (\d+): codes {CODES} -> {CODES}$")
MISS = re.compile(r"^miss: bank ([0-3]) needs code (-?\d+), outside 0000\.\.1111: "
                  r"not applied, bank \1 goes to (0000|1111)$")
NOTES = (re.compile(r"^read \d+ is no better than read \d+: back to its codes, step halved$"),
         re.compile(r"^refit from read \d+ not kept: .*$"))
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$")
FINAL = ("codes", "reads", "steps", "worst_spacing_err_deg", "freq_err_pct", "missed", "test_time_us")
FIGURE = re.compile(r"^(\w+) = (.*)$")
PASS = "trim_tester: PASS"


class SequenceError(ValueError):
    pass


@dataclass
class Read:
    number: int
    codes: tuple
    det_v: tuple
    spacing_deg: tuple
    freq_hz: float


@dataclass
class Step:
    number: int
    before: tuple
    after: tuple


@dataclass
class Sequence:
    codes: tuple
    reads: list
    steps: list
    missed: int
    worst_spacing_err_deg: float
    freq_err_pct: float
    test_time_us: float
    misses: list = field(default_factory=list)
    lines: list = field(default_factory=list)


def _codes(groups):
    return tuple(int(bits, 2) for bits in groups)


def _finite(text, line):
    value = float(text)
    if not math.isfinite(value):
        raise SequenceError(f"not a finite figure: {line!r}")
    return value


def parse_log(text):
    """The trim sequence from the tester's log; every line must be one the tester prints."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failed = [line for line in lines if line.startswith("trim_tester:") and line != PASS]
    if failed:
        raise SequenceError("the tester failed:\n" + "\n".join(failed))
    ends = [line for line in lines if not FINISH.match(line)]
    if not ends or ends[-1] != PASS or lines.count(PASS) != 1:
        raise SequenceError("the log does not end with " + PASS)
    reads, steps, misses, final = [], [], [], {}
    for line in ends[:-1]:
        if match := READ.match(line):
            values = match.groups()
            reads.append(Read(int(values[0]), _codes(values[1:5]),
                              tuple(_finite(v, line) for v in values[5:9]),
                              tuple(_finite(v, line) for v in values[9:13]),
                              _finite(values[13], line) * 1e6))
        elif match := STEP.match(line):
            values = match.groups()
            steps.append(Step(int(values[0]), _codes(values[1:5]), _codes(values[5:9])))
        elif match := MISS.match(line):
            misses.append((int(match.group(1)), int(match.group(2))))
        elif any(note.match(line) for note in NOTES):
            continue
        elif match := FIGURE.match(line):
            name, value = match.groups()
            if name not in FINAL or name in final:
                raise SequenceError(f"unexpected figure line {line!r}")
            final[name] = value
        else:
            raise SequenceError(f"line does not parse: {line!r}")
    missing = [name for name in FINAL if name not in final]
    if missing:
        raise SequenceError("the log lacks " + ", ".join(missing))
    match = re.fullmatch(CODES, final["codes"])
    if not match:
        raise SequenceError(f"codes line does not parse: {final['codes']!r}")
    codes = _codes(match.groups())
    try:
        count = int(final["reads"])
        step_count = int(final["steps"])
        missed = int(final["missed"])
        figures = {name: _finite(final[name], name)
                   for name in ("worst_spacing_err_deg", "freq_err_pct", "test_time_us")}
    except ValueError as error:
        raise SequenceError(f"final figure does not parse: {error}") from None
    if missed not in (0, 1):
        raise SequenceError(f"missed = {missed} is neither 0 nor 1")
    if count != len(reads) or [read.number for read in reads] != list(range(1, count + 1)):
        raise SequenceError(f"reads = {count} against {len(reads)} read lines")
    if step_count != len(steps) or [step.number for step in steps] != list(range(1, step_count + 1)):
        raise SequenceError(f"steps = {step_count} against {len(steps)} step lines")
    if count == 0 or codes not in [read.codes for read in reads]:
        raise SequenceError(f"landed codes {final['codes']} were never read")
    return Sequence(codes=codes, reads=reads, steps=steps, missed=missed, misses=misses, lines=lines, **figures)


def _icarus(folder, top, sources, plusargs, timeout):
    try:
        return icarus(folder, top, sources, plusargs, timeout)
    except ModelError as error:
        raise SequenceError(str(error)) from None


def run_sequence(folder, params, codes=(8, 8, 8, 8), f_target=None, max_reads=None, timeout=120):
    """Run trim_tester on the model with these overrides; the tester's supply follows the model's VDD."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes = tuple(codes)
    if len(codes) != 4 or not all(isinstance(code, int) and 0 <= code <= 15 for code in codes):
        raise SequenceError(f"codes must be four integers from 0 to 15, not {codes!r}")
    write_params(folder / INCLUDE, params)
    plusargs = ["+codes=" + ",".join(map(str, codes))]
    if "VDD" in params:
        plusargs.append(f"+vdd={float(params['VDD'])!r}")
    if f_target is not None:
        plusargs.append(f"+f_target={float(f_target)!r}")
    if max_reads is not None:
        plusargs.append(f"+max_reads={int(max_reads)}")
    result = _icarus(folder, "trim_tester", TESTER_SOURCES, plusargs, timeout)
    sequence = parse_log(result.stdout)
    if result.returncode != 0:
        raise SequenceError(f"vvp failed (exit {result.returncode}), see {folder / 'trim_tester.log'}")
    return sequence


def run_readings(folder, plusargs=(), timeout=60):
    """Run the readings bench with its plusargs; return its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = _icarus(folder, "tester_readings_tb", READINGS_SOURCES, list(plusargs), timeout)
    try:
        figures = read_figures(result.stdout, "tester_readings_tb")
    except ModelError as error:
        reasons = [line for line in result.stdout.splitlines() if line.startswith("tester_readings_tb:")]
        raise SequenceError(f"{error}\n" + "\n".join(reasons)) from None
    if result.returncode != 0:
        raise SequenceError(f"vvp failed (exit {result.returncode})")
    return figures
