"""Draws hyaquad_core on SG13G2 with the kit's PCells.

Each block is a stack of rows. Every pin drops on Metal3 to a channel above
its row, where each net has its own Metal4 track; nets that leave a channel
climb Metal3 spines at the block's left edge, and the core's ports run on
full-width tracks in one channel under all blocks. Run with
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r.
"""

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.environ.get("HYAQUAD_GDS", os.path.join(ROOT, "build", "gds", "hyaquad_core.gds"))

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("hyaquad_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal4_pin": (50, 2), "metal4_text": (50, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

GRID = 0.005
PITCH = 0.6       # drops and tracks: 0.3 um metal, 0.3 um space
WIDE = {"vdd": 0.9, "vss": 0.9, "drv0": 0.9, "drv1": 0.9, "drv2": 0.9, "drv3": 0.9}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# vias, each with pads that meet the minimum area on both metals
STACK = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUT = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}


def via(x, y, lower, upper, pad=0.39):
    low, high = STACK.index(lower), STACK.index(upper)
    for level in range(low, high):
        square(CUT[STACK[level]], x, y, 0.19)
    for level in range(low, high + 1):
        square(STACK[level], x, y, pad)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(LAYER[layer])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# schematic: flatten hyaquad_core for the devices' sizes and nets

def read_subcircuits(path):
    text = open(path).read().replace("\n+", " ")
    circuits = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        name, ports, body = match.group(1), match.group(2).split(), match.group(3)
        lines = [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]
        circuits[name] = (ports, lines)
    return circuits


CIRCUITS = {}
for cell_name in ["hyaquad_core", "hyaquad_driver", "hyaquad_clamp", "hyaquad_bank", "hyaquad_bias"]:
    CIRCUITS.update(read_subcircuits(os.path.join(ROOT, "cells", cell_name + ".spice")))


def flatten(name, prefix="", mapping=None):
    ports, lines = CIRCUITS[name]
    mapping = mapping or {port: port for port in ports}
    devices = {}
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        kind = nodes.pop()
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if kind in CIRCUITS:
            inner = dict(zip(CIRCUITS[kind][0], nets))
            devices.update(flatten(kind, prefix + words[0] + ".", inner))
        else:
            sizes = {key: float(params[key].rstrip("u")) for key in ("w", "l", "ng") if key in params}
            devices[prefix + words[0]] = (kind, nets, sizes)
    return devices


DEVICES = flatten("hyaquad_core")


# devices: each takes the left edge of its slot and returns its pins as
# (net, x, y), each a Metal3 pad where a drop starts, and its right edge

def draw_mos(name, x, y0):
    kind, (drain, gate, source, _), size = DEVICES[name]
    fingers = int(size.get("ng", 1))
    width, length = size["w"], size["l"]
    finger_width = width / fingers
    pitch = length + 0.38
    x0 = x + 0.95
    pcell("nmos" if "nmos" in kind else "pmos", x0, y0,
          w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    columns = [snap(x0 + 0.15 + index * pitch) for index in range(fingers + 1)]

    # gate: poly bar under the fingers, one contact at the centre
    centre = snap((columns[0] + columns[-1]) / 2)
    gate_y = y0 - 0.5
    rect("poly", min(x0 + 0.34, centre - 0.15), y0 - 0.67,
         max(x0 + 0.34 + (fingers - 1) * pitch + length, centre + 0.15), y0 - 0.18)
    square("cont", centre, gate_y, 0.16)
    rect("metal1", centre - 0.2, gate_y - 0.13, centre + 0.2, gate_y + 0.13)
    via(centre, gate_y, "metal1", "metal3")

    # source on even columns, drain on odd ones
    if fingers == 1:
        levels = [y0 + finger_width / 2] * 2
    else:
        levels = [y0 + 0.45, y0 + finger_width - 0.45]
    for index, column in enumerate(columns):
        square("via1", column, levels[index % 2], 0.19)
        rect("metal1", column - 0.145, levels[index % 2] - 0.195, column + 0.145, levels[index % 2] + 0.195)
    half = 0.195 if fingers == 1 else 0.15
    left, right = columns[0] - 0.6, columns[-1] + 0.6
    rect("metal2", left - 0.195, levels[0] - half, columns[-1 - fingers % 2] + 0.145, levels[0] + half)
    rect("metal2", columns[1] - 0.145, levels[1] - half, right + 0.195, levels[1] + half)
    via(left, levels[0], "metal2", "metal3")
    via(right, levels[1], "metal2", "metal3")
    pins = [(source, left, levels[0]), (gate, centre, gate_y), (drain, right, levels[1])]
    return pins, right + 0.495


def draw_resistor(name, x, y0, segments=1):
    kind, (first, second, _), size = DEVICES[name]
    length = snap(size["l"] / segments)
    assert abs(length * segments - size["l"]) < 1e-6, name
    x0 = x + 0.3
    for index in range(segments):
        pcell(kind, x0 + index * 1.8, y0, w=f"{size['w']:g}u", l=f"{length:g}u", b=0)
        if index:
            level = y0 + length + 0.28 if index % 2 else y0 - 0.28
            rect("metal1", x0 + index * 1.8 - 1.78, level - 0.13, x0 + index * 1.8 + 0.48, level + 0.13)

    # ends: a lower head leaves beside its segment, an upper one straight up
    ends = []
    for net, end, low in ((first, x0, True), (second, x0 + (segments - 1) * 1.8, segments % 2 == 0)):
        if low:
            via(end + 0.25, y0 - 0.28, "metal1", "metal2")
            rect("metal2", end + 0.25, y0 - 0.475, end + 1.045, y0 - 0.085)
            via(end + 0.85, y0 - 0.28, "metal2", "metal3")
            ends.append((net, end + 0.85, y0 - 0.28))
        else:
            via(end + 0.25, y0 + length + 0.28, "metal1", "metal3")
            ends.append((net, end + 0.25, y0 + length + 0.28))
    return ends, x0 + (segments - 1) * 1.8 + 1.35


def plate_pins(x, y, width, length, top_net, bottom_net):
    """Both plates of a MIM brought to Metal3 above its upper edge."""
    rect("metal5", x + 0.2, y + length + 0.5, x + 0.59, y + length + 1.2)
    via(x + 0.395, y + length + 1.0, "metal3", "metal5")
    island = snap(x + width + 0.04 - 0.82)
    # TopMetal1 must cover the whole MIM where it leaves it (MIM.e)
    rect("topmetal1", x - 0.04, y - 0.04, x + width + 0.04, y + length + 0.04)
    rect("topmetal1", island - 0.82, y + length, island + 0.82, y + length + 2.14)
    rect("metal5", island - 0.31, y + length + 1.2, island + 0.31, y + length + 1.82)
    square("topvia1", island, y + length + 1.51, 0.42)
    via(island, y + length + 1.51, "metal3", "metal5")
    return [(bottom_net, x + 0.395, y + length + 1.0), (top_net, island, y + length + 1.51)]


def draw_cap(name, x, y0):
    kind, (top_net, bottom_net), size = DEVICES[name]
    x0 = x + 0.9
    pcell("cmim", x0, y0, w=f"{size['w']:g}u", l=f"{size['l']:g}u")
    return plate_pins(x0, y0, size["w"], size["l"], top_net, bottom_net), x0 + size["w"] + 0.9


# trim bank: 4 x 4 units, each bit's centroid at the centre (bit 0 and the
# inner dummy share the middle diagonal), in a ring of dummies; rows from the bottom
CENTROID = ["2332",
            "3013",
            "31D3",
            "2332"]
UNIT, STEP = 10.0, 11.8


def draw_bank(prefix, x, y0):
    units = {name: DEVICES[name] for name in DEVICES if name.startswith(prefix + ".xu")}
    ph = next(iter(units.values()))[1][0]
    bits = {int(name[len(prefix) + 3]): nets[1] for name, (_, nets, _) in units.items()}
    counts = [sum(1 for name in units if name[len(prefix) + 3] == str(bit)) for bit in range(4)]
    assert counts == [1, 2, 4, 8], counts
    left, bottom = x + 3.2, y0 + 2.6
    top_edge = bottom + 5 * STEP + UNIT

    for row in range(6):
        for column in range(6):
            pcell("cmim", left + column * STEP, bottom + row * STEP, w="10u", l="10u")
    # top plates: one Metal mesh of TopMetal1, which is ph
    for index in range(6):
        middle = index * STEP + UNIT / 2
        rect("topmetal1", left + UNIT / 2, bottom + middle - 2.5, left + 5 * STEP + UNIT / 2, bottom + middle + 2.5)
        rect("topmetal1", left + middle - 2.5, bottom + UNIT / 2, left + middle + 2.5, bottom + 5 * STEP + UNIT / 2)

    # ring dummies: bottom plate tied to the top plate through an outward tab
    for row in range(6):
        for column in range(6):
            if 0 < row < 5 and 0 < column < 5:
                continue
            cx, cy = left + column * STEP + UNIT / 2, bottom + row * STEP + UNIT / 2
            dx, dy = {0: (0, -1), 5: (0, 1)}.get(row, (-1 if column == 0 else 1, 0))
            tab = (cx + dx * (UNIT / 2 + 1.9), cy + dy * (UNIT / 2 + 1.9))
            reach = (cx + dx * (UNIT / 2 + 2.6), cy + dy * (UNIT / 2 + 2.6))
            across = (1.0 * abs(dy), 1.0 * abs(dx))
            rect("metal5", cx - across[0] + dx * UNIT / 2, cy - across[1] + dy * UNIT / 2,
                 reach[0] + across[0], reach[1] + across[1])
            square("topvia1", tab[0], tab[1], 0.42)
            rect("topmetal1", cx - 0.82 * abs(dy) + dx * (UNIT / 2 - 0.5), cy - 0.82 * abs(dx) + dy * (UNIT / 2 - 0.5),
                 tab[0] + 0.82 * abs(dy) + dx * 0.63, tab[1] + 0.82 * abs(dx) + dy * 0.63)

    # bit lines on Metal4 under each inner column, out through the top ring
    pins = []
    exit_y = top_edge + 3.2
    for column in range(4):
        column_x = left + (column + 1) * STEP
        present = sorted({CENTROID[row][column] for row in range(4)})
        for index, bit in enumerate(present):
            line_x = column_x + 1.5 + index * 1.5
            rows = [row for row in range(4) if CENTROID[row][column] == bit]
            low = bottom + (rows[0] + 1) * STEP + UNIT / 2
            for row in rows:
                via(line_x, bottom + (row + 1) * STEP + UNIT / 2, "metal4", "metal5")
            if bit == "D":
                # the inner dummy's bottom plate goes to a ring dummy's, which is ph
                high = bottom + 5 * STEP + UNIT / 2
                via(line_x, high, "metal4", "metal5")
                rect("metal4", line_x - 0.15, low, line_x + 0.15, high)
                continue
            rect("metal4", line_x - 0.15, low, line_x + 0.15, exit_y)
            via(line_x, exit_y, "metal3", "metal4")
            pins.append((bits[int(bit)], line_x, exit_y))

    # ph from the top left ring dummy's tab
    ph_x, ph_y = left + UNIT / 2 - 0.7, top_edge + 1.9
    via(ph_x, ph_y, "metal3", "metal5")
    pins.append((ph, ph_x, ph_y))
    return pins, left + 5 * STEP + UNIT + 3.2


def draw_tap(left, right, y0, polarity):
    """A substrate or well tap under a group of devices, tied to vss or vdd."""
    rect("activ", left, y0 - 1.4, right, y0 - 1.04)
    for index in range(int((right - left - 0.2) / 0.36)):
        square("cont", left + 0.18 + index * 0.36, y0 - 1.22, 0.16)
    rect("metal1", left + 0.05, y0 - 1.35, right - 0.05, y0 - 1.09)
    if polarity == "n":
        rect("psd", left - 0.03, y0 - 1.43, right + 0.03, y0 - 1.01)
    via(left + 0.3, y0 - 1.22, "metal1", "metal3")
    return ("vss" if polarity == "n" else "vdd", left + 0.3, y0 - 1.22)


def draw_row(x, base, items):
    pins, top_y = [], base
    group = None
    for item in items + [None]:
        name, segments = (item if isinstance(item, tuple) else (item, 1))
        kind = DEVICES[name][0] if name in DEVICES else name
        polarity = kind[-4] if kind and kind.startswith("sg13_lv") else None
        if group and polarity != group[0]:
            # close the group of one polarity with its tap
            pins.append(draw_tap(group[1], x, base + 1.8, group[0]))
            if group[0] == "p":
                rect("nwell", group[1] - 0.3, base + 0.0, x + 0.3, group[2] + 0.2)
            x += 1.0
            group = None
        if name is None:
            break
        if polarity:
            if not group:
                group = [polarity, x, base]
                x += 0.6
            found, x = draw_mos(name, x, base + 1.8)
            finger_width = DEVICES[name][2]["w"] / DEVICES[name][2].get("ng", 1)
            group[2] = max(group[2], base + 1.8 + finger_width + 0.31)
            top_y = max(top_y, group[2])
        elif kind in ("rhigh", "rppd"):
            found, x = draw_resistor(name, x, base + 0.7, segments)
            top_y = max(top_y, base + 0.7 + DEVICES[name][2]["l"] / segments + 0.61)
        elif kind == "cap_cmim":
            found, x = draw_cap(name, x, base + 0.7)
            top_y = max(top_y, base + 0.7 + DEVICES[name][2]["l"] + 2.14)
        else:
            found, x = draw_bank(name, x, base)
            top_y = max(top_y, base + 2.6 + 5 * STEP + UNIT + 3.4)
        pins += found
    return pins, x, top_y


def track_width(net):
    return WIDE.get(net, 0.3)


def draw_block(x, base, rows, outside):
    """Rows from the bottom, each with its channel above; returns the spines
    of the nets in `outside` as {net: (x, lowest y)}."""
    channels = []
    right = x
    for items in rows:
        pins, row_right, row_top = draw_row(x, base, items)
        right = max(right, row_right)
        level = row_top + 0.6
        tracks = {}
        for net, _, _ in pins:
            if net not in tracks:
                # bottom plates kept 1.5 um apart: at 0.3 um the tracks of
                # bit 0 and its neighbours added 15 fF to the LSB
                gap = 1.5 if re.search(r"xbank\d\.p\d$", net) else 0.3
                tracks[net] = level + track_width(net) / 2
                level += track_width(net) + gap
        channels.append((pins, tracks))
        base = level + 0.6

    # spines for nets that leave their channel
    seen = {}
    for _, tracks in channels:
        for net in tracks:
            seen[net] = seen.get(net, 0) + 1
    spined = [net for net in seen if seen[net] > 1 or net in outside]
    spine_x = {net: snap(x - 0.6 * (index + 1)) for index, net in enumerate(spined)}

    for pins, tracks in channels:
        for net, px, py in pins:
            rect("metal3", px - 0.15, py, px + 0.15, tracks[net])
            via(px, tracks[net], "metal3", "metal4", pad=0.3)
        for net, level in tracks.items():
            xs = [px for pin_net, px, _ in pins if pin_net == net]
            if net in spine_x:
                xs.append(spine_x[net])
                via(spine_x[net], level, "metal3", "metal4", pad=0.3)
            half = track_width(net) / 2
            rect("metal4", min(xs) - 0.15, level - half, max(xs) + 0.15, level + half)
    spines = {}
    for net, spine in spine_x.items():
        levels = [tracks[net] for _, tracks in channels if net in tracks]
        if net in outside:
            spines[net] = (spine, min(levels), max(levels))
        else:
            rect("metal3", spine - 0.15, min(levels), spine + 0.15, max(levels))
    return spines, right, base


# floorplan: the four stages side by side, then bias and enable timing; the
# preset's kick devices sit with the drains they pull
KICK = {0: ["xkick0"], 2: ["xkick2"]}


def stage_rows(k):
    drv, clamp, bank = f"xdrv{k}.", f"xclamp{k}.", f"xbank{k}."
    return [
        [drv + "xmn", drv + "xholdb_n", drv + "xoff_n1", drv + "xoff_n2", drv + "xpulln", drv + "xfastn", clamp + "xmn"]
        + [name for name in KICK.get(k, []) if "nmos" in DEVICES[name][0]]
        + [drv + "xmp", drv + "xholdb_p", drv + "xoff_p1", drv + "xoff_p2", drv + "xholdn", drv + "xpullp",
           drv + "xfastp", clamp + "xmp"]
        + [name for name in KICK.get(k, []) if "pmos" in DEVICES[name][0]],
        [(drv + "xrpn", 3), drv + "xrzn", (drv + "xrbn", 3), (drv + "xrpp", 3), drv + "xrzp", (drv + "xrbp", 3),
         (clamp + "xrbn", 5), (clamp + "xrbp", 5), drv + "xcgn", drv + "xcgp", bank + "xfix"],
        [drv + "xccn", drv + "xccp"],
        [clamp + "xccn", clamp + "xccp"],
        # switches beside the array keep the bottom-plate nets short
        [f"xbank{k}"] + [bank + f"xs{bit}" for bit in range(4)] + [bank + f"xt{bit}" for bit in range(4)],
    ]


def control_rows():
    bias = "xbias."
    kicks = sum(KICK.values(), [])
    local = [name for name in DEVICES if "." not in name and name not in kicks]
    nmos = [name for name in DEVICES if name.startswith(bias) and "nmos" in DEVICES[name][0]]
    pmos = [name for name in DEVICES if name.startswith(bias) and "pmos" in DEVICES[name][0]]
    core_n = [name for name in local if "nmos" in DEVICES[name][0]]
    core_p = [name for name in local if "pmos" in DEVICES[name][0]]
    # transistors in rows of about 70 um, so that the block is about as tall
    # as a stage and no wider than it must be
    return pack(nmos + core_n) + pack(pmos + core_p) + [
        [(bias + "xref.xref", 6), "xrpre", ("xrhold", 6), bias + "xlinen.xdec", bias + "xlinep.xdec", "xcpre"],
        ["xchold", "xcf", "xcfb", (bias + "xlinen.xtilt", 16), (bias + "xlinep.xtilt", 16)],
    ]


def mos_width(name):
    size = DEVICES[name][2]
    return int(size.get("ng", 1)) * (size["l"] + 0.38) + 2.6


def pack(names, width=70.0):
    rows, used = [[]], 0.0
    for name in names:
        if rows[-1] and used + mos_width(name) > width:
            rows.append([])
            used = 0.0
        rows[-1].append(name)
        used += mos_width(name)
    return rows


PHASES = [f"ph{k}" for k in range(4)]
DRAINS = [f"drv{k}" for k in range(4)]
PORTS = ["vdd", "vss", "en"] + [f"trim{k}_{bit}" for k in range(4) for bit in range(4)] + DRAINS + PHASES
BLOCKS = [stage_rows(k) for k in range(4)] + [control_rows()]

placed = [name for rows in BLOCKS for items in rows for item in items
          for name in [item[0] if isinstance(item, tuple) else item]]
drawn = {name for name in placed if name in DEVICES}
drawn |= {name for name in DEVICES if any(name.startswith(bank + ".xu") for bank in placed)}
missing = sorted(set(DEVICES) - drawn)
assert not missing, f"devices not placed: {missing}"


def nets_of(rows):
    nets = set()
    for items in rows:
        for item in items:
            name = item[0] if isinstance(item, tuple) else item
            if name in DEVICES:
                nets |= set(DEVICES[name][1])
            else:
                nets |= {nets_[1][0] for key, nets_ in DEVICES.items() if key.startswith(name + ".xu")}
                nets |= {nets_[1][1] for key, nets_ in DEVICES.items() if key.startswith(name + ".xu")}
    return nets


block_nets = [nets_of(rows) for rows in BLOCKS]
shared = {net for net in set().union(*block_nets)
          if sum(net in nets for nets in block_nets) > 1 or net in PORTS}

# the shared channel under the blocks: every phase and drain between two
# grounded shields, so that each sees the same neighbours, and the bias
# lines too, so that the fast-settle edges do not kick them
LINES = ["vbn", "vbp"]
order = [net for net in PORTS + sorted(shared) if net not in PHASES + DRAINS + LINES]
order = list(dict.fromkeys(order))
for net in PHASES + DRAINS + LINES:
    order += ["vss", net]
order.append("vss")
level, tracks = 0.6, []
for net in order:
    tracks.append((net, level + track_width(net) / 2))
    level += track_width(net) + 0.3
base = level + 1.2


def spined(rows, outside):
    """Nets that may climb a spine at the block's left edge: those in more than
    one row, and those that leave the block."""
    per_row = [nets_of([items]) for items in rows]
    return {net for net in set().union(*per_row) if sum(net in nets for nets in per_row) > 1} | outside


x, spines, stage_span = 0.0, [], []
for rows, nets in zip(BLOCKS, block_nets):
    outside = nets & shared
    # room for the block's spines, so that none reaches into its left neighbour
    x += 0.6 * max(len(outside) + 8, len(spined(rows, outside)) + 2)
    block_spines, right, _ = draw_block(x, base, rows, outside)
    spines.append(block_spines)
    stage_span.append((min(spine for spine, _, _ in block_spines.values()), right))
    x = right + 2.0
core_right = x
stages_right = stage_span[3][1]

main = {}
for net, level in tracks:
    half = track_width(net) / 2
    if net in main:
        # a shield, tied to the main vss track at its left end
        rect("metal4", 0.0, level - half, stages_right, level + half)
        via(0.3, level, "metal3", "metal4", pad=0.3)
        via(0.3, main[net], "metal3", "metal4", pad=0.3)
        rect("metal3", 0.15, main[net], 0.45, level)
        continue
    main[net] = level
    ends = [0.0, core_right] if net in PORTS else []
    if net in PHASES:
        ends = [0.0, stages_right]
    if net in DRAINS:
        block = DRAINS.index(net)
        ends = list(stage_span[block])
    for block_spines in spines:
        if net in block_spines:
            spine, _, high = block_spines[net]
            rect("metal3", spine - 0.15, level, spine + 0.15, high)
            via(spine, level, "metal3", "metal4", pad=0.3)
            ends.append(spine)
    rect("metal4", min(ends) - 0.15, level - half, max(ends) + 0.15, level + half)
    if net in PORTS:
        label = min(ends) + 0.5
        rect("metal4_pin", label - 0.5, level - half, label + 0.5, level + half)
        top.shapes(LAYER["metal4_text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(label, level))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"hyaquad_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2 -> {OUT}")
print("blocks from the left, x from and to in um: "
      + ", ".join(f"{left:.1f} to {right:.1f}" for left, right in stage_span))
