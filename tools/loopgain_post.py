"""Loop-gain bench figures for signoff"""
import argparse
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from tools import loopgain, waves

# the rotating modes need the opposite stage driven in antiphase, the
# in-phase and two-phase modes in phase
ROTATING = ("quad", "reverse")
EVEN = ("inphase", "antiphase")


def figures(rotating, even, node, inductor):
    result = loopgain.mode_gains(rotating["frequency"], rotating["stage_re"] + 1j * rotating["stage_im"], ROTATING)
    result.update(loopgain.mode_gains(even["frequency"], even["stage_re"] + 1j * even["stage_im"], EVEN))
    load = node["load_re"] + 1j * node["load_im"]
    c = loopgain.capacitance_at(node["frequency"], load, result["quad_freq_mhz"] * 1e6)
    result["node_pf"] = c * 1e12
    result["lc_freq_mhz"] = 1 / (2 * np.pi * np.sqrt(inductor * c)) / 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopgain_post.py", description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--inductor", type=float, default=33e-6, help="board inductor in H")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("no --dir and no SIGNOFF_DIR")
        rotating, even, node = (
            waves.load(Path(folder) / name, columns, scale="frequency")
            for name, columns in (("loopgain_rotating.dat", ["stage_re", "stage_im"]),
                                  ("loopgain_even.dat", ["stage_re", "stage_im"]),
                                  ("node.dat", ["load_re", "load_im"])))
        result = figures(rotating, even, node, args.inductor)
    except ValueError as error:
        print(f"loopgain_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
