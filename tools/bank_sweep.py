"""Bank sweep at tt: per-LSB steps of the spacings and frequency for the trim"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import phases, trim_bench

ROOT = Path(__file__).resolve().parents[1]
MODELS = trim_bench.MODELS
HEADER = f"""* tt, 1.2 V, 27 C
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
"""
CELLS = ["hyaquad_driver", "hyaquad_bias", "hyaquad_clamp", "hyaquad_bank", "hyaquad_detector"]
CODES = {"low": (0, 8, 8, 8), "high": (15, 8, 8, 8)}


def measure(folder, name, codes):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    text = trim_bench.deck(header, netlist, codes, False, [trim_bench.INDUCTOR] * 4, f"{name}.dat")
    data = trim_bench.simulate(folder, name, text, trim_bench.PHASES)
    t = data["time"]
    ph = [data[name] for name in trim_bench.PHASES]
    spacing = phases.spacings(t, ph, 1.2, trim_bench.CYCLES)
    return [spacing["s01"], spacing["s12"], spacing["s23"], phases.frequency(t, ph[0], 1.2, trim_bench.CYCLES)]


def main():
    folder = ROOT / "build" / "bank_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER)
    trim_bench.standalone(folder)
    (folder / "cells.spice").write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(CODES, pool.map(lambda item: measure(folder, *item), CODES.items())))
    span = CODES["high"][0] - CODES["low"][0]
    steps = [(h - l) / span for h, l in zip(results["high"], results["low"])]
    table = {
        "generated_by": "tools/bank_sweep.py (make sweep): bank 0 at codes 0000 and 1111, others 1000, tt schematic",
        "s01_deg": steps[0],
        "s12_deg": steps[1],
        "s23_deg": steps[2],
        "freq_hz": steps[3],
        "code_0000": results["low"],
        "code_1111": results["high"],
    }
    (ROOT / "benches" / "trim_steps.json").write_text(json.dumps(table, indent=2) + "\n")
    print(json.dumps(table, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
