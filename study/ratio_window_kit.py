#!/usr/bin/env python3
"""Ideal-element study of the three-level drain with its window timed as the kit
version will build it: in each half period the window opens at f_open and closes at
f_close of the previous half, counted from the slicer edge that starts this half.
Indices as in the plan (stage k drives ph[k] from ph[k+1]); a study, not IP.
"""
import argparse
import math
import re
import subprocess
import tempfile
from pathlib import Path

p = argparse.ArgumentParser()
p.add_argument("--fopen", type=float, default=0.375, help="window opening, fraction of the previous half period")
p.add_argument("--fclose", type=float, default=0.625, help="window closing, fraction of the previous half period")
p.add_argument("--td", type=float, default=6e-9, help="chain delay, slicer input to drain (s)")
p.add_argument("--advance", type=float, default=0.0, help="delay that both fractions are advanced to cancel (s)")
p.add_argument("--fref", type=float, default=7e6, help="ring frequency at which the advance is converted (Hz)")
p.add_argument("--gap", type=float, default=0.3e-9, help="non-overlap of freewheel and pulses (s)")
p.add_argument("--mis", default="3,-3,1,-2", help="inductor errors of ph0..ph3 in %%")
p.add_argument("--vdd", type=float, default=1.2)
p.add_argument("--lind", type=float, default=33e-6)
p.add_argument("--cnode", type=float, default=12.9e-12, help="phase node capacitance to ground")
p.add_argument("--cdrain", type=float, default=0.8e-12, help="drain node, drawn drain with its pad")
p.add_argument("--ron", type=float, default=50.0, help="pulse switch on-resistance")
p.add_argument("--rfw", type=float, default=100.0, help="freewheel switch on-resistance")
p.add_argument("--tarm", type=float, default=2e-6)
p.add_argument("--tstop", type=float, default=12e-6)
p.add_argument("--init", choices=["fwd", "rev", "two"], default="fwd")
p.add_argument("--keep", type=Path, help="folder for the deck, its log and the waveforms")
a = p.parse_args()

vdd, mid = a.vdd, a.vdd / 2
mis = [float(x) / 100 for x in a.mis.split(",")]
shift = 2 * a.fref * a.advance
fopen, fclose = a.fopen - shift, a.fclose - shift
if not 0 < fopen < fclose:
    raise SystemExit(f"fractions out of order after the advance: open {fopen:.3f}, close {fclose:.3f}")
iunit, cunit = 7e-6, 1e-12   # hold near 0.5 V after a half period at 7 MHz
d = ["ratio-window study, dual-slope timing (ideal elements)",
     ".option method=gear reltol=1e-4",
     f".model sp sw vt=0.5 vh=0.05 ron={a.ron} roff=1e9",
     f".model sf sw vt=0.5 vh=0.05 ron={a.rfw} roff=1e9",
     ".model sr sw vt=0.5 vh=0.05 ron=1 roff=1e12",     # timing cap resets
     ".model sc sw vt=0 vh=0.005 ron=50 roff=1e9",      # clamps: ideal diodes to the rails
     ".model db d is=1e-14",                            # drain body diodes
     f"vdd vdd 0 {vdd}", f"vmid mid 0 {mid}",
     f"varm arm 0 pwl(0 0 {a.tarm} 0 {a.tarm + 1e-9} 1)"]


def step(x):
    """A comparator with a 1 mV edge: a jump in an ideal source stalls the time step."""
    return f"(0.5+0.5*tanh(({x})/0.001))"


gate = {}
for q in (0, 1):   # stage pair (q, q+2), timed from ph[q+1] against ph[q+3]
    i, o = q + 1, (q + 3) % 4
    d += [f"bs{q} s{q} 0 v=0.5+0.5*tanh((v(ph{i})-v(ph{o}))/0.005)"]
    # half a: s low, drv[q] to vdd; half b: s high, drv[q] to vss
    for half, on, off in (("a", f"(1-v(s{q}))", f"v(s{q})"), ("b", f"v(s{q})", f"(1-v(s{q}))")):
        other = "b" if half == "a" else "a"
        h, rm, ro, rc = (f"{n}{half}{q}" for n in ("h", "m", "o", "c"))
        d += [
            # ramps from zero at the edge, held at zero through the other half;
            # the current ratio sets each fraction
            f"bq{rm} 0 {rm} i={iunit}*{on}", f"c{rm} {rm} 0 {cunit}",
            f"bq{ro} 0 {ro} i={iunit / fopen}*{on}", f"c{ro} {ro} 0 {cunit}",
            f"bq{rc} 0 {rc} i={iunit / fclose}*{on}", f"c{rc} {rc} 0 {cunit}",
            f"b{rm}r {rm}r 0 v={off}",
            f"s{rm} {rm} 0 {rm}r 0 sr", f"s{ro} {ro} 0 {rm}r 0 sr", f"s{rc} {rc} 0 {rm}r 0 sr",
            # hold: tracks the other half's ramp, kept through this half
            f"b{h}t {h}t 0 v=v(m{other}{q})", f"s{h} {h}t {h} {rm}r 0 sr", f"c{h} {h} 0 {cunit}",
        ]
        # The chain delay and the non-overlap shift each comparator by its ramp's slope
        # times the time: exact on a linear ramp, and an ideal line here stalls ngspice.
        # busy: pulse switch or gap, freewheel open; pulse: the switch itself
        slope_open, slope_close = iunit / fopen / cunit, iunit / fclose / cunit
        late, later = a.td, a.td + a.gap
        busy = step(f"v({ro})-v({h})-{slope_open * late}") + "*" + step(f"v({h})+{slope_close * later}-v({rc})")
        pulse = step(f"v({ro})-v({h})-{slope_open * later}") + "*" + step(f"v({h})+{slope_close * late}-v({rc})")
        d += [f"bw{half}{q} w{half}{q} 0 v={on}*{busy}", f"bg{half}{q} g{half}{q} 0 v={on}*{pulse}"]
    gate[q] = ("ga", "gb")
    gate[q + 2] = ("gb", "ga")
    d += [f"bf{q} fw{q} 0 v=v(arm)*(1-v(wa{q})-v(wb{q}))",
          f"sf{q} drv{q} drv{q + 2} fw{q} 0 sf"]
for k in range(4):
    km, q = (k + 1) % 4, k % 2
    gup, gdn = (f"v({g}{q})" for g in gate[k])
    lk = a.lind * (1 + mis[k])
    d += [f"bup{k} up{k} 0 v=v(arm)*{gup}+(1-v(arm))*u({mid}-v(ph{km}))",
          f"bdn{k} dn{k} 0 v=v(arm)*{gdn}+(1-v(arm))*u(v(ph{km})-{mid})",
          f"su{k} drv{k} vdd up{k} 0 sp", f"sd{k} drv{k} 0 dn{k} 0 sp",
          f"cd{k} drv{k} 0 {a.cdrain}", f"du{k} drv{k} vdd db", f"dd{k} 0 drv{k} db",
          f"l{k} drv{k} x{k} {lk}", f"rs{k} x{k} ph{k} {2 * math.pi * 7e6 * lk / 30}",
          f"cn{k} ph{k} 0 {a.cnode}", f"rl{k} ph{k} mid 5k",
          f"bh{k} h{k} 0 v=v(ph{k})-v(vdd)", f"bl{k} l{k}x 0 v=-v(ph{k})",
          f"sh{k} ph{k} vdd h{k} 0 sc", f"sl{k} ph{k} 0 l{k}x 0 sc"]
# ph[k] = sin(wt - 90k) forward, sin(wt + 90k) reverse, two-phase: ph0 = ph1 = -ph2 = -ph3,
# taken at wt = 30 degrees: at 0 the two-phase pattern puts every node at mid-rail and
# the forward one puts two nodes on the threshold of the two-level drive
ic = []
for k in range(4):
    ang = 30 + {"fwd": -90 * k, "rev": 90 * k, "two": [0, 0, 180, 180][k]}[a.init]
    ic += [f"v(ph{k})={mid + 0.5 * math.sin(math.radians(ang)):.4f}"]
ic += [f"v({n}{half}{q})=0" for n in ("h", "m", "o", "c") for half in ("a", "b") for q in (0, 1)]
# judged: the last 20 whole cycles of ph0; before them, 20 more for the settling check
span = 25 / 6e6
t0, t1 = a.tstop - span, a.tstop - 2 * span
if t1 < a.tarm + 1e-6:
    raise SystemExit(f"--tstop {a.tstop} leaves no two windows of 20 cycles after arming at {a.tarm}")
d += [".ic " + " ".join(ic), f".tran 0.1n {a.tstop} 0 0.1n", ".control", "set num_threads=1", "run",
      f"let pv = -i(vdd)*{vdd}",
      "let pl = (" + "+".join(f"(v(ph{k})-{mid})^2" for k in range(4)) + ")/5k",
      # drain pulse: time that drv0 spends within 10% of each rail
      f"let near_hi = v(drv0) gt {0.9 * vdd}", f"let near_lo = v(drv0) lt {0.1 * vdd}",
      f"meas tran ta when v(ph0)={mid} rise=1 from={t0}", f"meas tran tb when v(ph0)={mid} rise=21 from={t0}",
      f"meas tran tc when v(ph0)={mid} rise=1 from={t1}", f"meas tran te when v(ph0)={mid} rise=21 from={t1}",
      "meas tran pvdd avg pv from=$&ta to=$&tb", "meas tran pload avg pl from=$&ta to=$&tb",
      "meas tran dhi integ near_hi from=$&ta to=$&tb", "meas tran dlo integ near_lo from=$&ta to=$&tb"]
for k in range(4):
    d += [f"meas tran hi{k} max v(ph{k}) from=$&ta to=$&tb", f"meas tran lo{k} min v(ph{k}) from=$&ta to=$&tb",
          f"meas tran x{k} when v(ph{k})={mid} rise=1 from=$&ta"]
if a.keep:
    saved = " ".join(f"v(ph{k}) v(drv{k})" for k in range(4)) + " v(s0) v(ha0) v(oa0) v(ca0) v(ga0) v(fw0)"
    d += [f"wrdata {(a.keep / 'waves.txt').resolve()} {saved}"]
d += [".endc", ".end"]
with tempfile.TemporaryDirectory() as tmp:
    folder = a.keep or Path(tmp)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "study.sp"
    deck.write_text("\n".join(d) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=900)
    out = run.stdout
    if a.keep:
        (folder / "study.log").write_text(out + run.stderr)
    if run.returncode or re.search(r"aborted|timestep too small|\bnan\b", out + run.stderr, re.I):
        raise SystemExit("ngspice did not finish the transient:\n" + (out + run.stderr)[-2000:])
m = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
need = ["pvdd", "pload", "ta", "tb", "tc", "te", "dhi", "dlo"] + [f"{n}{k}" for n in ("hi", "lo", "x") for k in range(4)]
missing = [n for n in need if n not in m]
if missing:
    raise SystemExit(f"measurement failed: {missing} (the ring stopped or lost a phase)")
period = (m["tb"] - m["ta"]) / 20
before = (m["te"] - m["tc"]) / 20
lag = [((m[f"x{(k + 1) % 4}"] - m[f"x{k}"]) / period * 360) % 360 for k in range(4)]
swing = all(m[f"hi{k}"] - m[f"lo{k}"] > 0.8 * vdd for k in range(4))
order = int(swing and all(abs(x - 90) < 45 for x in lag))
window = [m[n] / (m["tb"] - m["ta"]) * 360 for n in ("dhi", "dlo")]
print(f"freq_mhz={1e-6 / period:.3f} eff_pct={100 * m['pload'] / m['pvdd']:.1f} "
      f"supply_uw={1e6 * m['pvdd']:.1f} load_uw={1e6 * m['pload']:.1f}")
print("high_pct=" + ",".join(f"{100 * m[f'hi{k}'] / vdd:.1f}" for k in range(4)) +
      " low_pct=" + ",".join(f"{100 * m[f'lo{k}'] / vdd:.1f}" for k in range(4)))
print("lag_deg=" + ",".join(f"{x:.1f}" for x in lag) + f" correct_order={order}")
print(f"window_deg={window[0]:.1f},{window[1]:.1f} freq_before_mhz={1e-6 / before:.3f} "
      f"settle_pct={100 * (before / period - 1):.3f}")
