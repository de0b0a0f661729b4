"""Trim bench: characterise at code 1000, trim on the model, verify and hold"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import loopgain, phases, power, stage, trim_sequence, waves

ROOT = Path(__file__).resolve().parents[1]
INDUCTOR = 33e-6
TOLERANCE = 0.03
F_TARGET = 7e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
# en at 0.1 us; every figure is read from the last 10 whole cycles. Those of
# the verify and held runs start 5.6 us after en, where the spacing of
# 5-cycle windows moves under 0.05 degree in 0.5 us. The characterisation
# ends 1 us sooner: its readings and stage fit match those of runs 1.7 us
# longer within 0.01 degree and 0.15% (20 samples at tt).
STOP_US = 7.1
CHARACTERISE_US = 6.1
EN_US = 0.1
CYCLES = 10
MIDDLE = (8, 8, 8, 8)
PHASES = ["v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)"]
DETECTORS = ["v(det01)", "v(det12)", "v(det23)", "v(det30)"]
RING_COLUMNS = PHASES + ["v(en)", "i(vdd)", "i(vmid)"]
PAIRS = ("01", "12", "23", "30")
LIMITS = {"spacing_deg": 2.0, "f_low": 6.86e6, "f_high": 7.14e6}
DRAINS = ["v(drv0)", "v(drv1)", "v(drv2)", "v(drv3)"]
CURRENTS = ["i(l.xboard0.lind)", "i(l.xboard1.lind)", "i(l.xboard2.lind)", "i(l.xboard3.lind)"]
# supply and temperature ends at which landed codes are held again: in
# every run whose spacing after trim is above half the row's 2 degrees, in
# all runs with --held-extremes
EXTREMES = ((1.08, -20.0), (1.32, 85.0))
HOLD_ABOVE_DEG = 1.0
STEP_LIMIT = "1n"
# runs made again with the step held under STEP_LIMIT
RETRIED = []
# the other two pairings of the supply and temperature ends, where the codes
# of each process are held for the frequency alone
CROSSED = ((1.08, 85.0), (1.32, -20.0))
# the slow process trimmed with all four inductors 3% high and the fast one
# with all four 3% low, the two ends that the bank must reach
INDUCTOR_ENDS = {"ss": ("freq_inductors_high_mhz", 1 + TOLERANCE), "ff": ("freq_inductors_low_mhz", 1 - TOLERANCE)}


# the loopgain bench's opened ring, run again at the codes that a part lands on
LOOPGAIN_DECK = ROOT / "benches" / "loopgain.sp"

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


class BenchError(RuntimeError):
    pass


def standalone(folder):
    """Start-up file for runs outside signoff: one thread and the kit's OSDI models."""
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models under {MODELS.parent / 'osdi'}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def conditions(header, temp=None, vdd=None):
    """The header with its temperature and supply replaced."""
    text = header
    for key, value, pattern in (
        ("temp", temp, r"^\.temp[ \t]+\S+[ \t]*$"),
        ("vdd", vdd, r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$"),
    ):
        found = re.findall(pattern, text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"header has {len(found)} {key} lines, expected one")
        if value is None:
            continue
        line = f".temp {value:g}" if key == "temp" else f".param vdd={value:g}"
        text = re.sub(pattern, line, text, flags=re.M)
    return text


def inductors(seed):
    """Board inductors: nominal, or drawn within 3% from the sample's seed."""
    if seed in (None, ""):
        return [INDUCTOR] * 4
    draw = np.random.default_rng(int(seed)).uniform(-TOLERANCE, TOLERANCE, 4)
    return list(INDUCTOR * (1 + draw))


def bits(codes):
    names = []
    for code in codes:
        for bit in range(4):
            names.append("hi" if (int(code) >> bit) & 1 else "lo")
    return " ".join(names)


def deck(header_path, netlist_path, codes, detector_on, values, data_path, stop_us=STOP_US, probes=False):
    lines = [
        "hyaquad trim run",
        f".include {header_path}",
        f".include {netlist_path}",
        f".include {ROOT / 'cells' / 'hyaquad_wires.spice'}",
        f".include {ROOT / 'cells' / 'hyaquad.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "vdd vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        f"ven en_s 0 pwl(0 0 {EN_US}u 0 {EN_US + 0.005}u {{vdd}})",
        "ren en_s en 1k",
        "cen en 0 2p",
        f"vdet det_s 0 {'{vdd}' if detector_on else '0'}",
        "rdet det_s det_en 1k",
        "cdet det_en 0 0.5p",
        "cfout fout 0 10.5p",
        "vhi hi_s 0 {vdd}",
        "rhi hi_s hi 1k",
        "rlo lo 0 1k",
        f"xdut en det_en {bits(codes)}",
        "+ drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 det01 det12 det23 det30 fout vdd 0 hyaquad",
    ]
    for k, value in enumerate(values):
        lines.append(f"xboard{k} drv{k} ph{k} mid hyaquad_board lind={value:.6e}")
    saved = RING_COLUMNS + (DETECTORS + ["v(fout)"] if detector_on else []) + (DRAINS + CURRENTS if probes else [])
    return "\n".join(lines + control(data_path, saved, f".tran 2n {stop_us}u")) + "\n"


def control(data_path, saved, analysis, lets=(), written=None):
    """Save, run and write the vectors (the saved ones unless named), one thread."""
    return [
        ".save " + " ".join(saved),
        analysis,
        ".control",
        "set num_threads=1",
        "run",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_path} " + " ".join(written or saved),
        ".endc",
        ".end",
    ]


def limited(text):
    """The deck with its transient's internal step held under STEP_LIMIT."""
    pattern = r"^\.tran[ \t]+(\S+)[ \t]+(\S+)[ \t]*$"
    if len(re.findall(pattern, text, flags=re.M)) != 1:
        raise BenchError("deck has no single .tran line with a step and a stop")
    return re.sub(pattern, rf".tran \1 \2 0 {STEP_LIMIT}", text, flags=re.M)


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return status.returncode, log, log.read_text()


def checked(name, status, log, report):
    """Fail on a non-zero exit or an error line in ngspice's log."""
    if status != 0 or re.search(r"^\s*Error", report, flags=re.M | re.I):
        raise BenchError(f"ngspice failed in {name}; see {log}")


def simulate(folder, name, text, columns, scale="time"):
    status, log, report = ngspice(folder, name, text)
    # ngspice's step can collapse to nothing on a numerical trap in a device
    # model (in the detector's slicers, at one mismatch sample); such a
    # transient is run once more with its step held under STEP_LIMIT
    if "Timestep too small" in report and ".tran" in text:
        RETRIED.append(name)
        status, log, report = ngspice(folder, f"{name}_limited", limited(text))
    checked(name, status, log, report)
    return waves.load(folder / f"{name}.dat", columns, scale=scale)


def readings(data, vdd):
    """Detector outputs averaged over the last whole cycles."""
    t = data["time"]
    edges = phases.last_edges(t, data[PHASES[0]], vdd, CYCLES)
    return np.array([waves.window_mean(t, data[name], edges[0], edges[-1]) for name in DETECTORS])


def spacings_from_detector(d):
    if np.any(d <= 0):
        raise BenchError(f"detector readings must be positive: {d}")
    return 360 * d / d.sum()


def ring_figures(data, vdd):
    t = data["time"]
    ph = [data[name] for name in PHASES]
    if not phases.correct_order(t, ph, vdd, CYCLES):
        raise BenchError("ring not in the order ph0, ph1, ph2, ph3")
    spacing = phases.spacings(t, ph, vdd, CYCLES)
    high, low = phases.swing(t, ph, vdd, CYCLES)
    energy = power.efficiency(t, ph, data["i(vdd)"], data["i(vmid)"], vdd, None, 5000.0, CYCLES)
    return {
        "freq_mhz": phases.frequency(t, ph[0], vdd, CYCLES) / 1e6,
        "spacing_err_deg": phases.spacing_error(spacing),
        "eff_pct": energy["eff_pct"],
        "power_uw": energy["power_uw"],
        "swing_high_pct": high,
        "swing_low_pct": low,
        "startup_us": phases.startup_us(t, ph, data["v(en)"], vdd),
    }


def series_resistance(inductance):
    """Board inductor's series resistance, Q = 30 at 7 MHz, as in the fixture."""
    return 2 * np.pi * 7e6 * inductance / 30


def model_parameters(data, vdd, values, steps, detected_v):
    """The sample's model from its characterisation run at code 1000.

    Each stage's delay and node admittance come from the fundamentals of its
    input, drain and phase with the board's own inductors; the bank steps
    from the AC run; the detector offsets from the readings against the
    phases' own spacings.
    """
    t = data["time"]
    edges = phases.last_edges(t, data[PHASES[0]], vdd, CYCLES)
    freq = CYCLES / (edges[-1] - edges[0])
    resistances = [series_resistance(value) for value in values]
    result = stage.characterise(t, data, vdd, freq, edges[0], CYCLES, values, resistances, free=range(4))
    ph = result["phases"]
    params = {"VDD": vdd, "KDRV": result["kdrv"], "VHI": result["vhi"], "VLO": result["vlo"], "PINT": result["pint"]}
    for k in range(4):
        lag = np.degrees(np.angle(ph[k] / ph[(k + 1) % 4])) % 360
        params.update({
            f"L{k}": values[k], f"RL{k}": resistances[k], f"G{k}": result["g"][k], f"TAU{k}": result["tau"][k],
            # code 1000 holds bit 3 alone
            f"C0_{k}": result["c"][k] - steps[k][3],
            f"DOFF{PAIRS[k]}": detected_v[k] - vdd * lag / 180,
        })
        for bit in range(4):
            params[f"DC{k}_{bit}"] = steps[k][bit]
    return params, freq


def on_board(params, values):
    """The same die's model on a board with other inductors: its stage delays,
    nodes and detector offsets stay, the inductors and their series
    resistance follow the board."""
    moved = dict(params)
    for k, value in enumerate(values):
        moved.update({f"L{k}": value, f"RL{k}": series_resistance(value)})
    return moved


def condition_name(prefix, vdd, temp):
    """A run's name for a supply and temperature: held_1p08v_m20c."""
    return f"{prefix}_{vdd:g}v_{temp:g}c".replace("-", "m").replace(".", "p")


def loop_deck(header_path, netlist_path, codes, values):
    """The loopgain bench's deck with these codes and board inductors, on this
    run's header and netlist."""
    text = LOOPGAIN_DECK.read_text()
    edits = (
        (r"^\.include \$ROOT/cells/hyaquad_core\.spice[ \t]*$",
         lambda m: f".include {header_path}\n.include {netlist_path}", 1),
        (r"^(xdut en det_en)(?: (?:hi|lo)){16}[ \t]*$", lambda m: f"{m.group(1)} {bits(codes)}", 1),
        (r"^(xboard(\d) \S+ \S+ \S+ hyaquad_board)[ \t]*$",
         lambda m: f"{m.group(1)} lind={values[int(m.group(2))]:.6e}", 4),
    )
    for pattern, replace, count in edits:
        text, found = re.subn(pattern, replace, text, flags=re.M)
        if found != count:
            raise BenchError(f"{LOOPGAIN_DECK.name}: {found} lines match {pattern!r}, expected {count}")
    return text.replace("$ROOT", str(ROOT))


def loop_gains(folder, header_text, netlist, codes, values, pairings, prefix):
    """Quadrature and in-phase stage gains of the opened ring at the codes, at
    each (vdd, temp) pairing."""
    gains = {}
    for vdd, temp in pairings:
        name = condition_name(prefix, vdd, temp)
        run = folder / name
        run.mkdir(exist_ok=True)
        header = run / "header.spice"
        header.write_text(conditions(header_text, temp, vdd))
        checked(name, *ngspice(run, "loopgain", loop_deck(header, netlist, codes, values)))
        found = {}
        for data_name, mode in (("loopgain_rotating.dat", "quad"), ("loopgain_even.dat", "inphase")):
            data = waves.load(run / data_name, ["stage_re", "stage_im"], scale="frequency")
            found.update(loopgain.mode_gains(data["frequency"], data["stage_re"] + 1j * data["stage_im"], (mode,)))
        gains[(vdd, temp)] = found
    return gains


def gain_notes(label, gains):
    return [f"{label} at {vdd:g} V and {temp:g} C: quad_gain {value['quad_gain']:.4g}, "
            f"inphase_gain {value['inphase_gain']:.4g} at {value['inphase_freq_mhz']:.4g} MHz"
            for (vdd, temp), value in gains.items()]


def hold_at_extremes(spacing_err_deg, every=False):
    return every or spacing_err_deg > HOLD_ABOVE_DEG


def held_at(folder, header_text, netlist, codes, values, pairings, prefix="held"):
    """Ring figures with the landed codes held at each (vdd, temp) pairing."""
    figures = {}
    for vdd, temp in pairings:
        name = condition_name(prefix, vdd, temp)
        header = folder / f"header_{name}.spice"
        header.write_text(conditions(header_text, temp, vdd))
        text = deck(header, netlist, codes, False, values, f"{name}.dat")
        figures[(vdd, temp)] = ring_figures(simulate(folder, name, text, RING_COLUMNS), vdd)
    return figures


def characterise(folder, header, netlist, values, steps):
    """Run at code 1000 with the detector on, and the sample's model from it."""
    columns = RING_COLUMNS + DRAINS + CURRENTS + DETECTORS + ["v(fout)"]
    text = deck(header, netlist, MIDDLE, True, values, "characterise.dat", CHARACTERISE_US, probes=True)
    data = simulate(folder, "characterise", text, columns)
    t = data["time"]
    ph = [data[column] for column in PHASES]
    if not phases.correct_order(t, ph, TRIM_VDD, CYCLES):
        raise BenchError("characterisation run is not in the order ph0, ph1, ph2, ph3")
    detected_v = readings(data, TRIM_VDD)
    params, freq = model_parameters(data, TRIM_VDD, values, steps, detected_v)
    return data, detected_v, params, freq


def tester(folder, params):
    try:
        return trim_sequence.run_sequence(folder, params)
    except ValueError as error:
        raise BenchError(f"trim sequence: {error}") from None


def run(environment, extremes=False):
    from tools import model_bench

    folder = Path(environment["SIGNOFF_DIR"])
    header_text = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = Path(environment["SIGNOFF_NETLIST"])
    corner_vdd = float(environment["SIGNOFF_VDD"])
    corner_temp = float(environment["SIGNOFF_TEMP"])
    values = inductors(environment.get("SIGNOFF_SEED"))

    trimmed_header = folder / "header_trim.spice"
    trimmed_header.write_text(conditions(header_text, TRIM_TEMP, TRIM_VDD))
    corner_header = folder / "header_corner.spice"
    corner_header.write_text(conditions(header_text))

    # bank steps of this sample, AC at 27 C and 1.2 V
    names = [f"cap{index}_{k}" for index in range(len(model_bench.CODES)) for k in range(4)]
    data = simulate(folder, "bank", model_bench.bank_deck(trimmed_header, netlist), names, scale="frequency")
    _, steps = model_bench.bank_steps(data)

    # characterisation at code 1000, detector on
    data, detected_v, params, freq = characterise(folder, trimmed_header, netlist, values, steps)
    t = data["time"]
    before = phases.spacings(t, [data[name] for name in PHASES], TRIM_VDD, CYCLES)
    detected = spacings_from_detector(detected_v)
    # the tester's counter on fout, loaded as on the tester
    counted = phases.frequency(t, data["v(fout)"], TRIM_VDD, CYCLES)

    # the tester's sequence on this sample's model
    sequence = tester(folder / "sequence", params)

    # verify at 27 C and 1.2 V
    text = deck(trimmed_header, netlist, sequence.codes, False, values, "verify.dat")
    verify = ring_figures(simulate(folder, "verify", text, RING_COLUMNS), TRIM_VDD)
    missed = sequence.missed
    if verify["spacing_err_deg"] > LIMITS["spacing_deg"]:
        missed = 1
    if not LIMITS["f_low"] <= verify["freq_mhz"] * 1e6 <= LIMITS["f_high"]:
        missed = 1

    # held at the corner's supply and temperature
    if corner_temp == TRIM_TEMP and corner_vdd == TRIM_VDD:
        held = verify
    else:
        text = deck(corner_header, netlist, sequence.codes, False, values, "held.dat")
        held = ring_figures(simulate(folder, "held", text, RING_COLUMNS), corner_vdd)

    notes = [
        "inductors_uh: " + " ".join(f"{value * 1e6:.3f}" for value in values),
        "characterised: %.4f MHz on ph0, %.4f MHz counted on fout; detector spacings %s deg" % (
            freq / 1e6, counted / 1e6, " ".join(f"{value:.3f}" for value in detected)),
        "model: tau_ns %s, c0_pf %s, g_us %s" % (
            " ".join(f"{params[f'TAU{k}'] * 1e9:.3f}" for k in range(4)),
            " ".join(f"{params[f'C0_{k}'] * 1e12:.3f}" for k in range(4)),
            " ".join(f"{params[f'G{k}'] * 1e6:.1f}" for k in range(4))),
    ]
    notes += [line for line in sequence.lines if line.startswith(("read ", "step ", "miss:"))]
    notes.append("codes: " + " ".join(f"{code:04b}" for code in sequence.codes))
    notes.append(f"tester: {len(sequence.reads)} reads, {len(sequence.steps)} steps, "
                 f"{sequence.test_time_us:g} us")
    figures = dict(held)
    if hold_at_extremes(verify["spacing_err_deg"], extremes):
        errors = {key: value["spacing_err_deg"]
                  for key, value in held_at(folder, header_text, netlist, sequence.codes, values, EXTREMES).items()}
        for (vdd, temp), error in errors.items():
            notes.append(f"held at {vdd:g} V and {temp:g} C: spacing_err_deg {error:.4g}")
        figures["spacing_err_deg"] = max([held["spacing_err_deg"], *errors.values()])

    # nominal parts only: the crossed pairings, and the inductor end that
    # the corner's process must still reach
    if environment.get("SIGNOFF_SEED") in (None, ""):
        crossed = held_at(folder, header_text, netlist, sequence.codes, values, CROSSED, "crossed")
        for (vdd, temp), value in crossed.items():
            notes.append(f"held at {vdd:g} V and {temp:g} C: freq_mhz {value['freq_mhz']:.5g}")
        figures["freq_cross_mhz"] = [value["freq_mhz"] for value in crossed.values()]
        # the opened ring at the landed codes, at the corner and the crossed pairings
        pairings = ((corner_vdd, corner_temp),) + CROSSED
        gains = loop_gains(folder, header_text, netlist, sequence.codes, values, pairings, "loop")
        notes += gain_notes("landed codes", gains)
        figures["inphase_landed_gain"] = [value["inphase_gain"] for value in gains.values()]
        end = INDUCTOR_ENDS.get(environment.get("SIGNOFF_PROCESS"))
        if end:
            name, scale = end
            scaled = [value * scale for value in values]
            scaled_sequence = tester(folder / "ends_sequence", on_board(params, scaled))
            text = deck(corner_header, netlist, scaled_sequence.codes, False, scaled, "ends_held.dat")
            ends_held = ring_figures(simulate(folder, "ends_held", text, RING_COLUMNS), corner_vdd)
            notes.append("inductors x%g: codes %s, %d reads, misses %d, held freq_mhz %.5g" % (
                scale, " ".join(f"{code:04b}" for code in scaled_sequence.codes), len(scaled_sequence.reads),
                scaled_sequence.missed, ends_held["freq_mhz"]))
            misses = [line for line in scaled_sequence.lines if line.startswith("miss:")]
            notes += [f"inductors x{scale:g}: {line}" for line in dict.fromkeys(misses)]
            figures[name] = ends_held["freq_mhz"]
            gains = loop_gains(folder, header_text, netlist, scaled_sequence.codes, scaled, pairings, "ends_loop")
            notes += gain_notes(f"inductors x{scale:g}", gains)
            figures["inphase_inductors_end_gain"] = [value["inphase_gain"] for value in gains.values()]
    notes += [f"{name}: stopped with timestep too small, run again with the step under {STEP_LIMIT}s"
              for name in RETRIED]
    figures["spread_deg"] = phases.spacing_error(before)
    figures["verify_freq_mhz"] = verify["freq_mhz"]
    figures["verify_spacing_err_deg"] = verify["spacing_err_deg"]
    figures["reads"] = len(sequence.reads)
    figures["steps"] = len(sequence.steps)
    figures["missed"] = missed
    return notes, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim_bench.py", description=__doc__, allow_abbrev=False)
    parser.add_argument("--held-extremes", action="store_true",
                        help="hold the landed codes at 1.08 V, -20 C and 1.32 V, 85 C in every run, not only in runs "
                             "whose spacing after trim is above 1 degree; spacing_err_deg is the worst")
    args = parser.parse_args(argv)
    try:
        notes, figures = run(os.environ, args.held_extremes)
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    # swing figures hold one value for each phase, ph0 first
    for name, value in figures.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
