import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "hyaquad.sv"
SOURCES = (MODEL, ROOT / "model" / "hyaquad_tb.sv")
INCLUDE = "hyaquad_params.svh"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ModelError(ValueError):
    pass


def model_parameters(model=MODEL):
    """Names of the model's parameters, as declared in its source."""
    text = Path(model).read_text()
    names = re.findall(r"\bparameter\s+real\s+(\w+)", text)
    if not names:
        raise ModelError(f"no real parameters declared in {model}")
    return names


def write_params(path, params):
    """Write the include of named overrides that the testbench instantiates the model with."""
    declared = set(model_parameters())
    overrides = []
    for name, value in params.items():
        if name not in declared:
            raise ValueError(f"{name} is not a parameter of {MODEL.name}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not finite")
        overrides.append(f".{name}({float(value)!r})")
    Path(path).write_text(",\n".join(overrides) + "\n")


def read_figures(text, top):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if f"{top}: FAIL" in lines or f"{top}: PASS" not in lines:
        failed = [line for line in lines if "check failed" in line]
        raise ModelError(f"{top} did not pass" + "".join("\n" + line for line in failed))
    figures = {}
    for line in lines:
        if " = " not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"figure line does not parse: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"figure line does not parse: {line!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"figure {name} is not finite: {value}")
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def icarus(folder, top, sources, plusargs=(), timeout=60):
    """Compile the sources with the include folder and model/ on the path, run top; return the finished process."""
    folder = Path(folder).resolve()
    sources = [Path(source) if Path(source).is_absolute() else ROOT / source for source in sources]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    program = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-I", str(MODEL.parent), "-s", top,
                       "-o", str(program), *map(str, sources)]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=timeout)
        if compiled.returncode != 0:
            log.write_text(compiled.stdout + compiled.stderr)
            raise ModelError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                                timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{error.cmd[0]} ran beyond {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    return result


def run(folder, params, codes=(8, 8, 8, 8), top="hyaquad_tb", sources=SOURCES, timeout=60):
    """Compile and run the testbench with the given overrides and codes; return its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes = tuple(codes)
    if len(codes) != 4 or not all(isinstance(code, int) and 0 <= code <= 15 for code in codes):
        raise ModelError(f"codes must be four integers from 0 to 15, not {codes!r}")
    write_params(folder / INCLUDE, params)
    result = icarus(folder, top, sources, ["+codes=" + ",".join(map(str, codes))], timeout)
    figures = read_figures(result.stdout, top)
    if result.returncode != 0:
        raise ModelError(f"vvp failed (exit {result.returncode}), see {folder / (top + '.log')}")
    return figures
