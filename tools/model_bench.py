"""Model bench: block runs at the corner, the model in Icarus, and a transistor ring of its own"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import model, phases, stage, trim_bench, waves
from tools.trim_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
F_Q = 7e6
Q = 30.0
CODES = (0, 1, 2, 4, 8)
MIDDLE = (8, 8, 8, 8)
# the ring runs near 0.92 of its small-signal LC resonance; the first chain
# run only needs to be near the ring's frequency
FIRST_RATIO = 0.915
CHAIN_US = 7.0
CHAIN_CYCLES = 10
HARMONICS = 7
EN_US = 0.1
SWEEP = (ROOT / "model" / "hyaquad.sv", ROOT / "model" / "hyaquad_sweep_tb.sv")


def series_resistance(inductance):
    return 2 * np.pi * F_Q * inductance / Q


def board_header(header_path, netlist_path):
    return [
        f".include {header_path}",
        f".include {netlist_path}",
        f".include {ROOT / 'cells' / 'hyaquad_wires.spice'}",
        f".include {ROOT / 'cells' / 'hyaquad.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "vdd vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        "vhi hi_s 0 {vdd}",
        "rhi hi_s hi 1k",
        "rlo lo 0 1k",
    ]


def bank_deck(header_path, netlist_path):
    """AC at 7 MHz of every phase node, ring off, one macro for each code of CODES on all four banks."""
    lines = ["hyaquad bank steps of the model"] + board_header(header_path, netlist_path)
    saved = []
    for index, code in enumerate(CODES):
        n = f"c{index}_"
        lines += [f"r{n}en {n}en 0 1k", f"r{n}det {n}det 0 1k", f"c{n}fout {n}fout 0 10.5p",
                  f"x{n}dut {n}en {n}det {trim_bench.bits([code] * 4)}",
                  f"+ {n}drv0 {n}drv1 {n}drv2 {n}drv3 {n}ph0 {n}ph1 {n}ph2 {n}ph3 "
                  f"{n}d01 {n}d12 {n}d23 {n}d30 {n}fout vdd 0 hyaquad"]
        for k in range(4):
            lines += [f"v{n}{k} {n}ph{k} 0 dc {{vdd/2}} ac 1",
                      f"c{n}load{k} {n}ph{k} mid 10p", f"r{n}load{k} {n}ph{k} mid 5k", f"c{n}pad{k} {n}ph{k} 0 0.5p",
                      f"c{n}drv{k} {n}drv{k} 0 0.5p", f"r{n}drv{k} {n}drv{k} mid 1meg"]
            saved.append(f"i(v{n}{k})")
    # node capacitance, imag(Y)/w with Y = -i(v) at 1 V
    names = [f"cap{index}_{k}" for index in range(len(CODES)) for k in range(4)]
    lets = [f"let cap{index}_{k} = real(imag(-i(vc{index}_{k}))/(2*pi*real(frequency)))"
            for index in range(len(CODES)) for k in range(4)]
    analysis = f".ac lin 3 {F_Q:g} {1.01 * F_Q:g}"
    return "\n".join(lines + trim_bench.control("bank.dat", saved, analysis, lets, names)) + "\n"


def bank_steps(data):
    """Node capacitance at each code and the step of each bit, F, from the AC table."""
    c = np.array([[data[f"cap{index}_{k}"][0] for k in range(4)] for index in range(len(CODES))])
    steps = np.array([c[1 + bit] - c[0] for bit in range(4)]).T
    if not np.all(steps > 0):
        raise BenchError(f"a bank bit adds no capacitance: {steps}")
    return c, steps


def chain_source(vdd, freq, shape=None):
    """ph1 held by a source: a clipped sine, or ph0's harmonics a quarter period later."""
    ramp = f"min(time/0.3u, 1)"
    if shape is None:
        wave = f"max(-{vdd / 2:g}, min({vdd / 2:g}, {0.9 * vdd:g}*sin({2 * np.pi * freq:.9e}*time)))"
    else:
        terms = [f"{abs(c):.6f}*cos({2 * np.pi * h * freq:.9e}*time+({np.angle(c) - h * np.pi / 2:.6f}))"
                 for h, c in enumerate(shape[1:], 1)]
        wave = f"{shape[0].real - vdd / 2:.6f} + " + " + ".join(terms)
    return f"bs1 s1 0 v = {vdd / 2:g} + {ramp}*({wave})"


def chain_deck(header_path, netlist_path, vdd, freq, shape=None):
    """The ring opened at ph1, held by a source: stages 0, 3 and 2 run as in the ring."""
    lines = ["hyaquad ring opened at ph1"] + board_header(header_path, netlist_path) + [
        f"ven en_s 0 pwl(0 0 {EN_US}u 0 {EN_US + 0.005}u {{vdd}})",
        "ren en_s en 1k",
        "cen en 0 2p",
        "vdet det_s 0 0",
        "rdet det_s det_en 1k",
        "cfout fout 0 10.5p",
        chain_source(vdd, freq, shape),
        "rs1 s1 ph1 10",
        f"xdut en det_en {trim_bench.bits(MIDDLE)}",
        "+ drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 det01 det12 det23 det30 fout vdd 0 hyaquad",
    ]
    lines += [f"xboard{k} drv{k} ph{k} mid hyaquad_board" for k in range(4)]
    saved = CHAIN_COLUMNS
    return "\n".join(lines + trim_bench.control("chain.dat", saved, f".tran 2n {CHAIN_US}u")) + "\n"


CHAIN_COLUMNS = ([f"v(ph{k})" for k in range(4)] + [f"v(drv{k})" for k in range(4)]
                 + ["v(en)", "v(xdut.xcore.fast)", "i(vdd)"] + [f"i(l.xboard{k}.lind)" for k in range(4)])


def shape_of(data, freq, start):
    """dc and harmonics 1..HARMONICS of ph0 over the chain's last cycles."""
    t = data["time"]
    v = data["v(ph0)"]
    dc = waves.window_mean(t, v, start, start + CHAIN_CYCLES / freq)
    return [complex(dc)] + [stage.phasors(t, [v], h * freq, start, CHAIN_CYCLES * h)[0]
                            for h in range(1, HARMONICS + 1)]


def parameters(result, c_small, steps, vdd, inductance, start_s):
    """Model overrides: the large-signal node from the chain, the bank steps from the AC run."""
    # large-signal node capacitance beyond the small-signal one at code 1000
    excess = np.mean([result["c"][k] - c_small[4][k] for k in result["c"]])
    tau = np.mean(list(result["tau"].values()))
    g = np.mean(list(result["g"].values()))
    params = {"VDD": vdd, "KDRV": result["kdrv"], "VHI": result["vhi"], "VLO": result["vlo"],
              "PINT": result["pint"], "TSTART": start_s}
    for k in range(4):
        node = c_small[0][k] + excess
        params.update({f"L{k}": inductance, f"RL{k}": series_resistance(inductance), f"C0_{k}": node,
                       f"G{k}": g, f"TAU{k}": tau})
        for bit in range(4):
            params[f"DC{k}_{bit}"] = steps[k][bit]
    # the loaded tank's envelope time constant 2C/G
    params["TGROW"] = 2 * (c_small[4].mean() + excess) / g
    return params


def window_start(end, freq):
    """Start of the chain's last CHAIN_CYCLES periods, a hair inside the record,
    so that the harmonics' windows, taken at h times the frequency over h times
    the cycles, end inside it after rounding too."""
    return end - CHAIN_CYCLES / freq * (1 + 1e-9)


def chain(folder, name, header, netlist, vdd, freq, shape, inductance):
    text = chain_deck(header, netlist, vdd, freq, shape).replace("chain.dat", f"{name}.dat")
    data = trim_bench.simulate(folder, name, text, CHAIN_COLUMNS)
    start = window_start(data["time"][-1], freq)
    values = [inductance] * 4
    result = stage.characterise(data["time"], data, vdd, freq, start, CHAIN_CYCLES, values,
                                [series_resistance(value) for value in values], free=(0, 2, 3),
                                driven_from=(0, 3, 2))
    return data, start, result


def step_dnl(frequencies):
    """Worst step of the frequency from one common code to the next, against the mean step, in LSB."""
    f = np.asarray(frequencies, dtype=float)
    steps = f[:-1] - f[1:]
    mean = (f[0] - f[-1]) / (f.size - 1)
    if not mean > 0:
        raise BenchError("the frequency does not fall from code 0000 to 1111")
    return float(np.max(np.abs(steps / mean - 1)))


def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    vdd = float(environment["SIGNOFF_VDD"])
    trim_bench.conditions(header.read_text())
    inductance = trim_bench.INDUCTOR

    # bank steps, AC
    data = trim_bench.simulate(folder, "bank", bank_deck(header, netlist),
                               [f"cap{index}_{k}" for index in range(len(CODES)) for k in range(4)], scale="frequency")
    c_small, steps = bank_steps(data)

    # ring opened at ph1: a clipped sine first, then ph0's own shape at the model's frequency
    f_lc = 1 / (2 * np.pi * np.sqrt(inductance * c_small[4].mean()))
    first = FIRST_RATIO * f_lc
    chain_data, start, result = chain(folder, "chain_first", header, netlist, vdd, first, None, inductance)
    t_start = stage.first_fall(chain_data["time"], chain_data["v(xdut.xcore.fast)"], vdd / 2, EN_US * 1e-6)
    t_start -= EN_US * 1e-6
    params = parameters(result, c_small, steps, vdd, inductance, t_start)
    second = model.run(folder / "model_first", params)["freq_mhz"] * 1e6
    shape = shape_of(chain_data, first, start)
    chain_data, start, result = chain(folder, "chain", header, netlist, vdd, second, shape, inductance)
    params = parameters(result, c_small, steps, vdd, inductance, t_start)

    # the model at code 1000, and swept over the common code
    figures = model.run(folder / "model", params, MIDDLE)
    sweep = model.run(folder / "sweep", params, top="hyaquad_sweep_tb", sources=SWEEP)
    dnl = step_dnl([sweep[f"freq_mhz_{code}"] for code in range(16)])

    # transistor ring of its own, code 1000
    text = trim_bench.deck(header, netlist, MIDDLE, False, [inductance] * 4, "ring.dat")
    ring_data = trim_bench.simulate(folder, "ring", text, trim_bench.RING_COLUMNS)
    ring = trim_bench.ring_figures(ring_data, vdd)
    edges = phases.last_edges(ring_data["time"], ring_data["v(ph0)"], vdd, trim_bench.CYCLES)
    ring_amplitude = max(abs(value) for value in stage.phasors(
        ring_data["time"], [ring_data[name] for name in trim_bench.PHASES], ring["freq_mhz"] * 1e6, edges[0],
        trim_bench.CYCLES))

    notes = [
        "chain runs at %.4f and %.4f MHz" % (first / 1e6, second / 1e6),
        "tau_ns: " + " ".join(f"{k}:{value * 1e9:.3f}" for k, value in sorted(result["tau"].items())),
        "g_us: " + " ".join(f"{k}:{value * 1e6:.1f}" for k, value in sorted(result["g"].items())),
        "c_pf: " + " ".join(f"{k}:{value * 1e12:.3f}" for k, value in sorted(result["c"].items())),
        "small-signal node at 1000, pF: " + " ".join(f"{value * 1e12:.3f}" for value in c_small[4]),
        "bank 0 bits, fF: " + " ".join(f"{value * 1e15:.1f}" for value in steps[0]),
        "pint_uw: %.1f, vhi %.3f V, vlo %.3f V, kdrv %.4f, tstart %.3f us" % (
            result["pint"] * 1e6, result["vhi"], result["vlo"], result["kdrv"], t_start * 1e6),
        "model frequency over the common code, MHz: " + " ".join(f"{sweep[f'freq_mhz_{c}']:.4f}" for c in range(16)),
    ] + [f"{name}: stopped with timestep too small, run again with the step under {trim_bench.STEP_LIMIT}s"
         for name in trim_bench.RETRIED]
    out = {
        "freq_err_pct": 100 * abs(figures["freq_mhz"] * 1e6 / (ring["freq_mhz"] * 1e6) - 1),
        "model_freq_mhz": figures["freq_mhz"],
        "ring_freq_mhz": ring["freq_mhz"],
        "model_spacing_err_deg": figures["spacing_err_deg"],
        "ring_spacing_err_deg": ring["spacing_err_deg"],
        "model_amplitude_v": figures["amplitude_v"],
        "ring_amplitude_v": ring_amplitude,
        "model_swing_high_pct": figures["swing_high_pct"],
        "ring_swing_high_pct": max(ring["swing_high_pct"]),
        "model_swing_low_pct": figures["swing_low_pct"],
        "ring_swing_low_pct": min(ring["swing_low_pct"]),
        "model_eff_pct": figures["eff_pct"],
        "ring_eff_pct": ring["eff_pct"],
        "model_power_uw": figures["supply_uw"],
        "ring_power_uw": ring["power_uw"],
        "model_startup_us": figures["startup_us"],
        "ring_startup_us": ring["startup_us"],
        "step_dnl_lsb": dnl,
    }
    return notes, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench.py", description=__doc__, allow_abbrev=False)
    parser.parse_args(argv)
    try:
        notes, figures = run(os.environ)
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
