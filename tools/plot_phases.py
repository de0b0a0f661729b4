"""Plot the four phases over the last cycles of a ring table."""
import argparse
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import waves

PHASES = ["v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)"]


def plot(path, out, vdd=None, cycles=3):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = waves.load(path, PHASES)
    t = data["time"]
    ph0 = data["v(ph0)"]
    if vdd is None:
        tail = ph0[t >= (t[0] + t[-1]) / 2]
        level = (tail.max() + tail.min()) / 2
    else:
        level = vdd / 2
    edges = waves.crossings(t, ph0, level, "rise")
    if len(edges) < cycles + 1:
        raise waves.MeasureError(f"ph0 has {len(edges)} rising crossings, {cycles} cycles need {cycles + 1}")
    start, stop = edges[-cycles - 1], edges[-1]
    keep = (t >= start) & (t <= stop)
    fig, ax = plt.subplots(figsize=(8, 4), dpi=100)
    for k, name in enumerate(PHASES):
        ax.plot((t[keep] - start) * 1e9, data[name][keep], lw=1.4, label=f"ph{k}")
    ax.set_xlabel("time from ph0 rise (ns)")
    ax.set_ylabel("voltage (V)")
    ax.set_title(f"power clock phases, {cycles / (stop - start) / 1e6:.3f} MHz")
    ax.grid(alpha=0.3)
    ax.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_phases.py", description=__doc__)
    parser.add_argument("ring", help="ring table from wrdata")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default $SIGNOFF_VDD, else from ph0)")
    parser.add_argument("--cycles", type=int, default=3)
    args = parser.parse_args(argv)
    vdd = args.vdd
    try:
        if vdd is None and os.environ.get("SIGNOFF_VDD"):
            vdd = float(os.environ["SIGNOFF_VDD"])
        plot(args.ring, args.out, vdd, args.cycles)
    except (ValueError, OSError) as error:
        print(f"plot_phases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
