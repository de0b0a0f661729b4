"""Study of the three-level drain on ideal switches and sources; not part of the IP."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import phases, power, waves  # noqa: E402


def deck(args, out):
    vdd, mid = args.vdd, args.vdd / 2
    lines = [
        "three-level drain on ideal switches",
        ".model sw sw vt=0.5 vh=0.1 ron=1 roff=1e9",
        f"vdd vdd 0 {vdd}",
        f"vmid mid 0 {mid}",
        # output resistance of the start-up path, to a source left out of the efficiency
        f"vrds rdsmid 0 {mid}",
        # switching drive armed after the rotating start
        f"varm arm 0 pwl(0 0 {args.arm_us}u 0 {args.arm_us + 0.01}u 1)",
    ]
    # integrator: a slicer of ph[k+1] against ph[k+3] into a slow RC, whose triangle
    # crosses its own mean at the peak of ph[k+1]; the window is a band around that crossing
    period = 1 / 7e6
    depth = args.theta / 360 * period * vdd / (4 * args.tau * 1e-9)
    for k in range(4):
        n1, n2 = (k + 1) % 4, (k + 2) % 4
        n3 = (k + 3) % 4
        if args.timing == "integrator":
            tau = args.tau * 1e-9 * args.tau_error
            lines += [
                f"bsq{k} sq{k} 0 v={vdd}*u(v(ph{n1})-v(ph{n3}))",
                f"rtri{k} sq{k} tri{k} 100k", f"ctri{k} tri{k} 0 {tau / 1e5}",
                f"rmean{k} tri{k} mean{k} 1meg", f"cmean{k} mean{k} 0 {10 * tau / 1e5}",
                f".ic v(tri{k})={mid} v(mean{k})={mid}",
            ]
        lind = 33e-6 * (1 + args.mismatch[k])
        # self-timed: ph[k] near mid-rail while ph[k+1] is high; ring-timed: the peak of ph[k+1] alone
        # split: starts past the peak of ph[k+1] (its slope, which a slicer and a slow
        # RC give in a circuit) and ends when ph[k] leaves the band
        band = {"self": f"u({args.b}-abs(v(ph{k})-{mid}))", "ring": "1",
                "split": f"u({args.b}-abs(v(ph{k})-{mid}))*u(v(late{n1})-v(ph{n1}))",
                "integrator": f"u({depth}-abs(v(tri{k})-v(mean{k})))"}[args.timing]
        # which half of ph[k+1] the window belongs to
        if args.timing == "integrator":
            high, low = f"u(v(ph{n1})-v(ph{n3}))", f"u(v(ph{n3})-v(ph{n1}))"
        else:
            high, low = f"u(v(ph{n1})-{mid + args.a})", f"u({mid - args.a}-v(ph{n1}))"
        lines += [
            # board and phase node
            f"l{k} drv{k} x{k} {lind}",
            f"rs{k} x{k} ph{k} {6.2832 * 7e6 * lind / 30}",
            f"cpad{k} ph{k} 0 0.5p",
            f"cload{k} ph{k} mid 10p",
            f"rload{k} ph{k} mid 5k",
            f"cnode{k} ph{k} 0 {args.cnode}p",
            f"cdrv{k} drv{k} 0 {args.cdrain}p",
            # windows and output switches
            f"bwn{k} wn{k}r 0 v={high}*{band}*v(arm)",
            f"bwp{k} wp{k}r 0 v={low}*{band}*v(arm)",
            f"rwn{k} wn{k}r wn{k} 1k", f"cwn{k} wn{k} 0 0.3p",
            f"rwp{k} wp{k}r wp{k} 1k", f"cwp{k} wp{k} 0 0.3p",
            f"sn{k} drv{k} lo{k} wn{k} 0 sw", f"rn{k} lo{k} 0 {args.ron}",
            f"sp{k} drv{k} hi{k} wp{k} 0 sw", f"rp{k} hi{k} vdd {args.ron}",
            # slope of ph[k]: the phase less a copy delayed by 2 ns
            f"rsl{k} copy{k} late{k} 1k", f"csl{k} late{k} 0 2p",
            # class-AB path: coupling high-pass near 300 kHz, a limited transconductor
            f"ecopy{k} copy{k} 0 ph{k} 0 1", f"rlp{k} copy{k} lp{k} 500k", f"clp{k} lp{k} 0 1p",
            f"rds{k} drv{k} rdsmid {args.rds}",
            f"bab{k} drv{k} 0 i={args.imax}*tanh({args.gm}*(v(ph{n1})-v(lp{n1}))/{args.imax})*(1-{args.rollback}*v(arm))",
            # clamps at the rails
            f"bch{k} ph{k} 0 i={1 / args.rclamp}*max(v(ph{k})-{vdd},0)+{1 / args.rclamp}*min(v(ph{k}),0)",
            # rotating start: quadrature currents for the first microsecond
            f"bstart{k} 0 ph{k} i=0.2m*sin(6.2832*7e6*time-{k}*1.5708)*(1-u(time-1u))",
        ]
        if k < 2:
            lines += [
                f"bfw{k} fw{k}r 0 v=(1-u(v(wn{k})+v(wp{k})+v(wn{n2})+v(wp{n2})-0.05))*v(arm)*{int(args.freewheel)}",
                f"rfw{k} fw{k}r fw{k} 1k", f"cfw{k} fw{k} 0 0.3p",
                f"sfw{k} drv{k} f{k} fw{k} 0 sw", f"rf{k} f{k} drv{n2} {args.rfw}",
            ]
    saved = " ".join(f"v(ph{k}) v(drv{k})" for k in range(4))
    lines += [
        f".tran 1n {args.stop}u",
        ".options method=gear reltol=1e-4",
        ".control", "set num_threads=1", "set numdgt=12", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {out} {saved} i(vdd) i(vmid)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(path, vdd, gm, imax, rollback, cycles=20):
    names = [f"v(ph{k})" for k in range(4)] + [f"v(drv{k})" for k in range(4)] + ["i(vdd)", "i(vmid)"]
    data = waves.load(path, names)
    t = data["time"]
    ph = [data[f"v(ph{k})"] for k in range(4)]
    result = {"correct_order": phases.correct_order(t, ph, vdd, cycles)}
    if not result["correct_order"]:
        return result
    spacing = phases.spacings(t, ph, vdd, cycles)
    high, low = phases.swing(t, ph, vdd, cycles)
    energy = power.efficiency(t, ph, data["i(vdd)"], data["i(vmid)"], vdd, None, 5000.0, cycles)
    edges = phases.last_edges(t, ph[0], vdd, cycles)
    keep = (t >= edges[0]) & (t <= edges[-1])
    # loss of the class-AB path, from its current and the drain voltage
    class_ab = 0.0
    for k in range(4):
        drain = data[f"v(drv{k})"][keep]
        current = (1 - rollback) * imax * np.tanh(gm * (ph[(k + 1) % 4][keep] - vdd / 2) / imax)
        loss = np.where(current > 0, current * drain, -current * (vdd - drain))
        class_ab += np.trapezoid(loss, t[keep]) / (t[keep][-1] - t[keep][0])
    result.update({
        "freq_mhz": round(float(phases.frequency(t, ph[0], vdd, cycles)) / 1e6, 3),
        "spacings_deg": [round(float(spacing[name]), 1) for name in ("s01", "s12", "s23", "s30")],
        "swing_high_pct": [round(value, 1) for value in high],
        "swing_low_pct": [round(value, 1) for value in low],
        "eff_pct": round(energy["eff_pct"], 1),
        "class_ab_loss_uw": round(float(class_ab) * 1e6, 1),
    })
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--timing", choices=["self", "ring", "split", "integrator"], default="self")
    parser.add_argument("--a", type=float, default=0.25, help="window threshold on ph[k+1] from mid-rail, V")
    parser.add_argument("--b", type=float, default=0.2, help="band of ph[k] around mid-rail, V")
    parser.add_argument("--theta", type=float, default=35, help="integrator window, degrees")
    parser.add_argument("--tau", type=float, default=300, help="integrator time constant, ns")
    parser.add_argument("--tau-error", type=float, default=1.0, help="integrator RC over its nominal value")
    parser.add_argument("--ron", type=float, default=30)
    parser.add_argument("--rfw", type=float, default=50)
    parser.add_argument("--rclamp", type=float, default=50)
    parser.add_argument("--rds", type=float, default=10e3)
    parser.add_argument("--gm", type=float, default=1.3e-3)
    parser.add_argument("--imax", type=float, default=60e-6)
    parser.add_argument("--rollback", type=float, default=1.0, help="share of the class-AB path removed once armed")
    parser.add_argument("--arm-us", type=float, default=0.5)
    parser.add_argument("--cnode", type=float, default=2.4)
    parser.add_argument("--cdrain", type=float, default=1.0)
    parser.add_argument("--stop", type=float, default=20)
    parser.add_argument("--mismatch", type=float, nargs=4, default=[0, 0, 0, 0])
    parser.add_argument("--no-freewheel", dest="freewheel", action="store_false")
    parser.add_argument("--name", default="run")
    args = parser.parse_args()
    folder = ROOT / "build" / "study"
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{args.name}.dat"
    (folder / f"{args.name}.sp").write_text(deck(args, out))
    with open(folder / f"{args.name}.log", "w") as handle:
        subprocess.run(["ngspice", "-b", str(folder / f"{args.name}.sp")], stdout=handle, stderr=subprocess.STDOUT,
                       cwd=folder, check=True)
    print(args.name, analyse(out, args.vdd, args.gm, args.imax, args.rollback))


if __name__ == "__main__":
    main()
