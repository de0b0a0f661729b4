"""Ring bench figures for signoff."""
import argparse
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import phases, power, waves

PHASES = ["v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)"]
DRAINS = ["v(drv0)", "v(drv1)", "v(drv2)", "v(drv3)"]
COLUMNS = PHASES + DRAINS + ["v(en)", "i(vdd)", "i(vmid)"]
CYCLES = 20


def figures(data, vdd, r_load=5000.0, vmid=None, only=None):
    t = data["time"]
    ph = [data[name] for name in PHASES]
    order = phases.correct_order(t, ph, vdd, CYCLES)
    result = [("correct_order", order)]
    if only == "correct_order" or not order:
        return result
    spacing = phases.spacings(t, ph, vdd, CYCLES)
    high, low = phases.swing(t, ph, vdd, CYCLES)
    near_high, near_low = phases.rail_share(t, ph, vdd, CYCLES)
    power_figures = power.efficiency(t, ph, data["i(vdd)"], data["i(vmid)"], vdd, vmid, r_load, CYCLES)
    drains = phases.drain_excursion(t, ph[0], [data[name] for name in DRAINS], vdd, CYCLES)
    result += [
        ("startup_us", phases.startup_us(t, ph, data["v(en)"], vdd)),
        ("freq_mhz", phases.frequency(t, ph[0], vdd, CYCLES) / 1e6),
        ("spacing_err_deg", phases.spacing_error(spacing)),
    ]
    result += [("swing_high_pct", value) for value in high]
    result += [("swing_low_pct", value) for value in low]
    # share of the period within 5% of vdd and of vss
    result += [("rail_high_pct", value) for value in near_high]
    result += [("rail_low_pct", value) for value in near_low]
    result += [
        ("eff_pct", power_figures["eff_pct"]),
        ("power_uw", power_figures["power_uw"]),
        ("drv_excursion_mv", drains["drv_excursion_mv"]),
        ("drv_over_mv", drains["drv_over_mv"]),
        ("drv_under_mv", drains["drv_under_mv"]),
    ]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring_post.py", description=__doc__)
    parser.add_argument("--file", help="ring table (default $SIGNOFF_DIR/ring.dat)")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--vmid", help="mid rail in V (default vdd/2)")
    parser.add_argument("--r-load", default="5000", help="load per phase in ohm (default 5000)")
    parser.add_argument("--only", choices=["correct_order"])
    args = parser.parse_args(argv)
    try:
        if args.file:
            path = Path(args.file)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "ring.dat"
        else:
            raise ValueError("no --file and no SIGNOFF_DIR")
        vdd_text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise ValueError("no --vdd and no SIGNOFF_VDD")
        vdd = waves.positive_number(vdd_text, "vdd")
        vmid = None if args.vmid is None else waves.positive_number(args.vmid, "vmid")
        r_load = waves.positive_number(args.r_load, "r_load")
        data = waves.load(path, PHASES if args.only else COLUMNS)
        lines = [
            f"{name} = {value}" if name == "correct_order" else f"{name} = {value:.6g}"
            for name, value in figures(data, vdd, r_load, vmid, args.only)
        ]
    except ValueError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
