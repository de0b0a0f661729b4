"""Reduce Magic's flat extraction of hyaquad_core for the long transients.

Each step keeps what the circuit sees at its nets:
- fingers in parallel (same model, gate, bulk, length, width and finger
  count, the same two channel nets in either order) become one device with
  m = their count and the mean of their ad, as, pd and ps, so the junction
  areas and perimeters add up as drawn. Fingers are not folded into one wider
  device with ng = count: at tt that moved the loop-gain bench's 90-degree
  frequency by 2.2%, with m it stays within 0.1% of Magic's netlist;
- a coupling under `--below` (1 fF) goes to `--ground` on both its nets, so
  each net keeps its whole load; capacitors between the same two nets add;
- a two-terminal device with both ends on one net (a dummy MIM unit) goes;
- segments of one poly resistor drawn in series (same model, width and
  bulk, joined by a net that nothing else touches) become one device of
  their summed length, and the joint's capacitors go half to each end. The
  inner heads' resistance is left out: 70 Ohm a head in rppd and 160 Ohm in
  rhigh, under 0.7% of any resistor in the core;
- a net that no device touches (Magic ties it down with an Rfloat of 1e15
  ohm) is the body of a poly resistor, whose capacitance the kit's resistor
  model already holds: it is dropped with its capacitors. One that carries
  more than `--body-max` (20 fF; the drawn bodies carry 2 to 7 fF) is a
  floating piece of metal, such as a shield left untied, and stops the run.

Usage: python3 tools/lump.py IN.spice OUT.spice [--below 1e-15] [--ground vss] [--body-max 20e-15]
Prints what it merged and the capacitance before and after.
"""
import argparse
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class LumpError(Exception):
    pass


def number(text):
    """A SPICE number: 2.5u, 0.17p, 3.6e-15."""
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1] in SUFFIX:
        try:
            return float(text[:-1]) * SUFFIX[text[-1]]
        except ValueError:
            pass
    raise LumpError(f"not a number: {text!r}")


def fmt(value):
    return f"{value:.6g}"


def parse(lines):
    """Returns (header line, devices, capacitors, floating nets). A device is
    (name, nets, model, params); a capacitor is (net, net, farads)."""
    header, devices, caps, floating, ended = None, [], [], set(), False
    for number_, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()
        kind = word[0][0].upper()
        if word[0].lower() == ".subckt":
            if header is not None:
                raise LumpError(f"line {number_}: a second .subckt")
            header = line
        elif word[0].lower() == ".ends":
            ended = True
        elif line.startswith("+") or header is None or ended:
            raise LumpError(f"line {number_}: not read: {line}")
        elif kind == "X":
            params = [w for w in word[1:] if "=" in w]
            plain = [w for w in word[1:] if "=" not in w]
            if len(plain) < 2:
                raise LumpError(f"line {number_}: device without nets: {line}")
            values = {}
            for item in params:
                key, _, value = item.partition("=")
                values[key.lower()] = value
            devices.append((word[0], plain[:-1], plain[-1], values))
        elif kind == "C":
            if len(word) != 4:
                raise LumpError(f"line {number_}: capacitor not read: {line}")
            caps.append((word[1], word[2], number(word[3])))
        elif kind == "R" and word[0].lower().startswith("rfloat"):
            if len(word) != 4 or word[2] != "0":
                raise LumpError(f"line {number_}: Rfloat not read: {line}")
            floating.add(word[1])
        else:
            raise LumpError(f"line {number_}: not read: {line}")
    if header is None or not ended:
        raise LumpError("no complete .subckt")
    return header, devices, caps, floating


def merge_fingers(devices):
    """Parallel MOS fingers of one size become one device with m, shorted
    dummies go, other devices pass."""
    groups, order, out = {}, [], []
    for device in devices:
        name, nets, model, values = device
        if len(nets) == 2 and nets[0] == nets[1]:
            continue
        if model not in MOS:
            out.append(device)
            continue
        if len(nets) != 4:
            raise LumpError(f"{name}: a MOS needs four nets")
        if "w" not in values or "l" not in values:
            raise LumpError(f"{name}: a MOS needs w and l")
        drain, gate, source, bulk = nets
        key = (model, gate, bulk, number(values["l"]), number(values["w"]), values.get("ng", "1"),
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    for key in order:
        group = groups[key]
        name, nets, model, values = group[0]
        drain = nets[0]
        if {other.get("m", "1") for _, _, _, other in group} != {"1"}:
            out.extend(group)
            continue
        total = defaultdict(float)
        for _, other_nets, _, other in group:
            swapped = other_nets[0] != drain
            for side in ("ad", "as", "pd", "ps"):
                source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[side] if swapped else side
                total[side] += number(other.get(source_side, "0"))
        merged = dict(values)
        for side in ("ad", "as", "pd", "ps"):
            merged[side] = fmt(total[side] / len(group))
        if len(group) > 1:
            merged["m"] = str(len(group))
        out.append((name, nets, model, merged))
    return out


def merge_series(devices, caps, ports):
    """Series segments of one resistor become one device; returns the devices
    and the capacitors with each joint's load moved to the chain's ends."""
    ends = defaultdict(list)
    for index, (name, nets, model, values) in enumerate(devices):
        for position, net in enumerate(nets):
            is_end = model in RESISTORS and position < 2
            ends[net].append(index if is_end else None)
    devices = list(devices)
    moved = list(caps)
    while True:
        for net, touching in ends.items():
            if net in ports or len(touching) != 2 or None in touching or touching[0] == touching[1]:
                continue
            first, second = (devices[i] for i in touching)
            if first is None or second is None:
                continue
            key = lambda device: (device[2], number(device[3].get("w", "0")), device[1][2],
                                  device[3].get("b", "0"), device[3].get("m", "1"))
            if key(first) != key(second) or key(first)[3] != "0" or key(first)[4] != "1":
                continue
            outer = [n for n in first[1][:2] if n != net] + [n for n in second[1][:2] if n != net]
            if len(outer) != 2:
                continue
            values = dict(first[3])
            values["l"] = fmt(number(first[3]["l"]) + number(second[3]["l"]))
            merged = (first[0], [outer[0], outer[1], first[1][2]], first[2], values)
            devices[touching[0]], devices[touching[1]] = merged, None
            for other in outer:
                ends[other] = [touching[0] if i == touching[1] else i for i in ends[other]]
            ends[net] = []
            split = []
            for a, b, value in moved:
                if a == net and b == net:
                    continue
                if net in (a, b):
                    other = b if a == net else a
                    split += [(outer[0], other, value / 2), (outer[1], other, value / 2)]
                else:
                    split.append((a, b, value))
            moved = split
            break
        else:
            return [device for device in devices if device is not None], moved


def lump_caps(caps, below, ground, drop):
    """Small couplings to ground on both nets, then one capacitor per pair."""
    pairs = defaultdict(float)
    for a, b, value in caps:
        if a in drop or b in drop:
            continue
        if a == b:
            continue
        if value < below and ground not in (a, b) and a != "0" and b != "0":
            pairs[tuple(sorted((a, ground)))] += value
            pairs[tuple(sorted((b, ground)))] += value
        else:
            pairs[tuple(sorted((a, b)))] += value
    return pairs


def lump(lines, below=1e-15, ground="vss", body_max=20e-15):
    header, devices, caps, floating = parse(lines)
    touched = {net for _, nets, _, _ in devices for net in nets}
    touched |= set(header.split()[2:])
    drop = {net for net in floating if net not in touched}
    load = defaultdict(float)
    for a, b, value in caps:
        for net in (a, b):
            if net in drop:
                load[net] += value
    for net, value in sorted(load.items()):
        if value > body_max:
            raise LumpError(f"floating net {net} carries {value * 1e15:.1f} fF, "
                            f"more than a resistor body ({body_max * 1e15:g} fF): floating metal?")
    chained, moved = merge_series(devices, caps, set(header.split()[2:]))
    merged = merge_fingers(chained)
    pairs = lump_caps(moved, below, ground, drop)
    out = [f"* Generated by tools/lump.py from Magic's extraction: parallel fingers as m, resistor segments in "
           f"series as one, couplings under {below:g} F grounded on {ground}",
           header]
    for name, nets, model, values in merged:
        params = " ".join(f"{key}={value}" for key, value in values.items())
        out.append(f"{name} {' '.join(nets)} {model} {params}".rstrip())
    for index, ((a, b), value) in enumerate(sorted(pairs.items())):
        out.append(f"Cl{index} {a} {b} {fmt(value)}")
    out.append(".ends")
    stats = {
        "devices": len(devices), "devices_after": len(merged),
        "caps": len(caps), "caps_after": len(pairs),
        "farads": sum(v for _, _, v in caps),
        "farads_dropped": sum(v for a, b, v in caps if a in drop or b in drop),
        "farads_after": sum(pairs.values()),
        "dropped_nets": len(drop),
    }
    return out, stats


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--below", type=float, default=1e-15)
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--body-max", type=float, default=20e-15)
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
        out, stats = lump(lines, args.below, args.ground, args.body_max)
    except (OSError, LumpError) as error:
        print(f"lump: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"lump: {stats['devices']} devices -> {stats['devices_after']}, "
          f"{stats['caps']} capacitors -> {stats['caps_after']}, "
          f"{stats['farads'] * 1e12:.3f} pF -> {stats['farads_after'] * 1e12:.3f} pF "
          f"({stats['farads_dropped'] * 1e15:.1f} fF on {stats['dropped_nets']} resistor bodies dropped)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
