"""Precoder and encoder layouts of the coding core, drawn from their netlists in cells/.

Devices stand in rows, each row with a routing channel above it. Every terminal rises on
Metal3 to its net's Metal4 track in that channel, and Metal5 spines join a net's tracks
across channels. Sizes and connections come from the netlist, so only the rows below
name devices.
"""

import argparse
import math
import os
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# placement, one list a row from the bottom
# The precoder's clock followers stand beside its gate, and its latch and sink rows are mirrored
# so that each gated clock line stays on its own side of the block.
ROWS = {
    "precoder": [
        ["xenup", "xendown", "xiswitch", "xidiode", "xioff", "xmgfn", "xmcfp", "xmstail", "xmgtail", "xmmtail",
         "xmcfn", "xmgfp"],
        ["xrgfn", "xqgfn", "xrgn", "xrcfp", "xqcfp", "xqgzero", "xqgon", "xqgone", "xqgoff", "xqgcascode", "xqcfn",
         "xrcfn", "xrgp", "xqgfp", "xrgfp"],
        ["xrsn", "xrsp", "xqsh", "xqshn", "xqsdn", "xqsdp", "xqshp", "xqst",
         "xqmt", "xqmhn", "xqmdn", "xqmdp", "xqmhp", "xqmh", "xrmn", "xrmp"],
    ],
    "encoder": [
        ["xenup", "xendown", "xiswitch", "xidiode", "xioff", "xmheld", "xmcfp", "xmgfp", "xmatail", "xmgtail",
         "xmbtail", "xmgfn", "xmcfn", "xmcascode"],
        ["xmfyp", "xmfdp", "xma1t1", "xma2t1", "xma1t2", "xma2t2", "xma1t3", "xma2t3", "xma1t4", "xma2t4",
         "xma1t5", "xma2t5", "xmfdn", "xmfyn"],
        ["xrcfp", "xqcfp", "xrgfn", "xqgfn", "xrgn", "xqgzero", "xqgon", "xqgone", "xqgoff", "xqgcascode", "xrgp",
         "xqgfp", "xrgfp", "xqcfn", "xrcfn", "xrheld"],
        ["xrap", "xran", "xqah", "xqahp", "xqadp", "xqadn", "xqahn", "xqat",
         "xqbt", "xqbhp", "xqbdp", "xqbdn", "xqbhn", "xqbh", "xrbp", "xrbn"],
        ["xrfyp", "xqfyp", "xqfyn", "xrfyn", "xrsp", "xqcascodep", "xrcascode", "xqcascoden", "xrsn",
         "xrfdp", "xqfdp", "xqfdn", "xrfdn"],
        ["xqa1p1", "xqa1n1", "xqa2p1", "xqa2n1", "xqa1p2", "xqa1n2", "xqa2p2", "xqa2n2", "xqa1p3", "xqa1n3",
         "xqa2n3", "xqa2p3", "xqa1n4", "xqa1p4", "xqa2n4", "xqa2p4", "xqa1n5", "xqa1p5", "xqa2n5", "xqa2p5"],
    ],
}

# Channel track order from the bottom where it matters, with ... for the other nets in name
# order. A shield is a vss track tied to the row's tap at both ends, and a gap an empty track.
# The precoder's y and gated clock sit low in the latch channel to keep their drops short, with
# gaps so that the halves of y do not couple. In the adder channel each half of y and latch B
# runs between shields, so that both halves see the same neighbours.
SHIELD = "shield"
GAP = "gap"
ORDER = {
    "precoder": {
        1: [..., "gateshiftp", "gateshiftn"],
        2: [GAP, "yp", GAP, "yn", GAP, "gateshiftp", "gateshiftn", "slavetail", "slavetrack", "slavehold", ...],
    },
    "encoder": {
        3: ["delayp", "delayn", SHIELD, ...],
        5: ["shiftyp", SHIELD, "shiftyn", SHIELD, "shiftdp", "shiftdn", SHIELD, ...],
    },
}

# Matched extra Metal4 in um on both halves of latch B's outputs, on their latch channel track.
# y also drives the precoder's master and the wire between the blocks, so latch B gets wire of
# its own to reach the adder with y.
EXTRA = {
    "encoder": {"delayp": 50.0, "delayn": 50.0},
}

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "substrate": (40, 0), "thickox": (44, 0), "via3": (49, 0), "metal4": (50, 0),
    "heatres": (52, 0), "via4": (66, 0), "metal5": (67, 0), "extblock": (111, 0), "polyres": (128, 0),
    "mim": (36, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "vmim": (129, 0),
}
LABEL = 25
GRID = 0.005

# routing
STUB = 0.3
TRACK = 0.3
TRACK_PITCH = 1.2
SPINE = 0.4
SPINE_PITCH = 0.9
POWER = ("vdd", "vss")
POWER_TRACK = 1.0
POWER_STUB = 1.0
SPACE = 0.25
LONGEST_BODY = 15.0
DEVICE_GAP = 1.2
NPN_GAP = 0.0
ROW_GAP = 1.0


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(cell, x0, y0, x1, y1, size=0.16, space=0.18):
    """A centred array of contacts inside a box."""
    across = max(1, int((x1 - x0 + space) // (size + space)))
    up = max(1, int((y1 - y0 + space) // (size + space)))
    left = (x0 + x1 - across * size - (across - 1) * space) / 2
    bottom = (y0 + y1 - up * size - (up - 1) * space) / 2
    for i in range(across):
        for j in range(up):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, "cont", x, y, x + size, y + size)


def via_stack(cell, x, y, bottom, top, cuts=1, track=False):
    """Vias from metal bottom up to metal top at one point, each with its landing pads.
    Supply drops take two cuts side by side, for the tail currents."""
    half = 0.2 + 0.205 * (cuts - 1)
    for level in range(bottom, top):
        for cut in range(cuts):
            square(cell, f"via{level}", x + 0.41 * (cut - (cuts - 1) / 2), y, 0.19)
        for metal in (level, level + 1):
            # Metal4 pads keep to the track's width, so two vias on one track leave no notch.
            across = TRACK if metal == 4 and cuts == 1 and track else 0.4
            box(cell, f"metal{metal}", x - half, y - across / 2, x + half, y + across / 2)


# netlist
def subcircuit(name):
    """Instances of a block as {name: (nodes, model, {parameter: value in um or units})}."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    cards = []
    for raw in text.splitlines():
        line = re.sub(r"\s*;.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    inside, found = False, {}
    for card in cards:
        words = card.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            values = {key: float(value.rstrip("u")) for key, value in values.items()}
            found[words[0]] = (plain[:-1], plain[-1], values)
    return ports, found


# devices
class Device:
    """A drawn device: its cell and the pins of its terminals, in the cell's own um. A plate
    is the box of a Metal5 plate, which no spine may cross."""

    def __init__(self, cell, pins, plate=None):
        self.cell, self.pins, self.plate = cell, pins, plate

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def mos(library, model, w, l, ng=1):
    """A multi-finger MOS: sources joined below, drains above on Metal1, gates by a poly bar."""
    name = f"{model}_w{w:g}_l{l:g}_ng{ng:g}".replace(".", "p")
    if name in library:
        return library[name]
    cell = gdstk.Cell(name)
    ng = int(ng)
    finger = snap(w / ng)
    strips = [0.15 + k * (l + 0.44) for k in range(ng + 1)]
    length = strips[-1] + 0.15
    sources, drains = strips[0::2], strips[1::2]

    # diffusion, gates and the gate bar
    box(cell, "activ", 0, 0, length, finger)
    for x in strips[:-1]:
        box(cell, "poly", x + 0.22, -0.18, x + 0.22 + l, finger + 0.61)
    box(cell, "poly", -1.0, finger + 0.25, strips[-1] - 0.22, finger + 0.61)
    contacts(cell, -0.86, finger + 0.25, -0.54, finger + 0.61)
    box(cell, "metal1", -0.9, finger + 0.2, -0.5, finger + 0.66)

    # sources joined below, drains above
    for k, x in enumerate(strips):
        contacts(cell, x - 0.08, 0.07, x + 0.08, finger - 0.07)
        if k % 2 == 0:
            box(cell, "metal1", x - 0.08, -0.85, x + 0.08, finger - 0.02)
        else:
            box(cell, "metal1", x - 0.08, 0.02, x + 0.08, finger + 1.2)
    box(cell, "metal1", drains[0] - 0.08, finger + 0.9, drains[-1] + 0.08, finger + 1.2)
    # The source bar runs on past the last drain, so that a supply drop there clears the drain's.
    box(cell, "metal1", sources[0] - 0.08, -0.85, length + 1.1, -0.35)
    pins = {"d": (drains[0], finger + 1.05, 1), "g": (-0.7, finger + 0.43, 1), "s": (length + 0.85, -0.6, 1)}

    # thick oxide, and the well with its tap for a PMOS
    right = length + 0.4
    if "pmos" in model:
        tap = max(finger, 1.0)
        box(cell, "psd", -0.18, -0.4, length + 0.18, finger + 0.4)
        box(cell, "activ", length + 1.7, 0, length + 2.7, tap)
        contacts(cell, length + 1.7, 0.07, length + 2.7, tap - 0.07)
        box(cell, "metal1", length + 1.75, 0.02, length + 2.65, tap - 0.02)
        box(cell, "nwell", -1.4, -1.0, length + 3.4, max(finger + 1.0, tap + 0.7))
        pins["b"] = (length + 2.2, tap / 2, 1)
        right = length + 3.4
    if "_hv_" in model:
        box(cell, "thickox", -1.4, -1.0, right, max(finger + 1.0, 1.7))
    library[name] = Device(cell, pins)
    return library[name]


def rppd(library, w, l):
    """A salicide-blocked p+ poly resistor, body along y, contact heads at both ends."""
    name = f"rppd_w{w:g}_l{l:g}".replace(".", "p")
    if name in library:
        return library[name]
    cell = gdstk.Cell(name)
    box(cell, "poly", 0, -0.43, w, l + 0.43)
    box(cell, "salblock", -0.2, 0, w + 0.2, l)
    box(cell, "polyres", 0, 0, w, l)
    box(cell, "heatres", 0, 0, w, l)
    box(cell, "psd", -0.18, -0.61, w + 0.18, l + 0.61)
    box(cell, "extblock", -0.18, -0.61, w + 0.18, 0)
    box(cell, "extblock", -0.2, 0, w + 0.2, l)
    box(cell, "extblock", -0.18, l, w + 0.18, l + 0.61)
    for bottom in (-0.36, l + 0.2):
        contacts(cell, 0.07, bottom, w - 0.07, bottom + 0.16, space=0.2)
        box(cell, "metal1", 0.02, bottom - 0.07, w - 0.02, bottom + 0.23)
    if w >= 2:
        pins = {"a": (0.3, -0.28, 1), "b": (w - 0.3, l + 0.28, 1)}
    else:
        box(cell, "metal1", -0.9, -0.43, 0.1, -0.13)
        box(cell, "metal1", w - 0.1, l + 0.13, w + 0.9, l + 0.43)
        pins = {"a": (-0.6, -0.28, 1), "b": (w + 0.6, l + 0.28, 1)}
    library[name] = Device(cell, pins)
    return library[name]


def cmim(library, w, l):
    """A MIM capacitor: Metal5 bottom plate with a tab, TopMetal1 top plate led out to a Metal5 island."""
    name = f"cmim_w{w:g}_l{l:g}".replace(".", "p")
    if name in library:
        return library[name]
    cell = gdstk.Cell(name)
    box(cell, "mim", 0, 0, w, l)
    box(cell, "metal5", -0.6, -0.6, w + 0.6, l + 0.6)
    box(cell, "metal5", -1.7, 0, -0.6, 1.0)
    box(cell, "topmetal1", 0.345, 0.345, w - 0.345, l - 0.345)
    across, up = (int((size - 2 * 0.765 - 0.42) // 1.26) + 1 for size in (w, l))
    left, bottom = ((size - (count - 1) * 1.26 - 0.42) / 2 for size, count in ((w, across), (l, up)))
    for i in range(across):
        for j in range(up):
            box(cell, "vmim", left + i * 1.26, bottom + j * 1.26, left + i * 1.26 + 0.42, bottom + j * 1.26 + 0.42)
    middle = l / 2
    box(cell, "topmetal1", w - 1.0, middle - 0.82, w + 2.9, middle + 0.82)
    box(cell, "topvia1", w + 1.9, middle - 0.21, w + 2.32, middle + 0.21)
    box(cell, "metal5", w + 1.6, middle - 0.5, w + 2.6, middle + 0.5)
    pins = {"t": (w + 2.11, middle, 5), "b": (-1.15, 0.5, 5)}
    library[name] = Device(cell, pins, plate=(-1.7, -0.6, w + 2.6, l + 0.6))
    return library[name]


def npn(library, kit):
    """The kit's npn13G2, base and collector brought out sideways on Metal1."""
    if "npn" in library:
        return library["npn"]
    cell = gdstk.Cell("npn13G2_wired")
    cell.add(gdstk.Reference(kit["npn13G2"]))
    box(cell, "metal1", -1.9, -1.26, 0, -1.02)
    box(cell, "metal1", 0, 1.01, 1.9, 1.25)
    pins = {"e": (0.0, 0.0, 2), "b": (-1.7, -1.14, 1), "c": (1.7, 1.13, 1)}
    library["npn"] = Device(cell, pins)
    return library["npn"]


def device_of(library, kit, instance, model, values, nodes):
    """The drawn pieces of one instance: (device, {pin: net}, turned) each."""
    if model.startswith("sg13_"):
        drawn = mos(library, model, values["w"], values["l"], values.get("ng", 1))
        return [(drawn, dict(zip("dgsb", nodes)), False)]
    if model == "rppd":
        # A long body is cut into pieces in series, which LVS joins again, to keep rows low.
        count = math.ceil(values["l"] / LONGEST_BODY)
        drawn = rppd(library, values["w"], values["l"] / count)
        ends = [nodes[0], *(f"{instance}.{k}" for k in range(1, count)), nodes[1]]
        return [(drawn, {"a": ends[k], "b": ends[k + 1]}, count == 1 and values["w"] < 2) for k in range(count)]
    if model == "npn13g2":
        # The kit's GDS holds the single-emitter cell only, so Nx emitters are Nx cells in parallel.
        return [(npn(library, kit), dict(zip("cbe", nodes)), False)] * int(values.get("nx", 1))
    if model == "cap_cmim":
        return [(cmim(library, values["w"], values["l"]), dict(zip("tb", nodes)), False)]
    raise ValueError(f"no drawing for {model}")


# wiring
def drop_width(net):
    """Width of a net's drop on Metal3, its pads included."""
    return POWER_STUB if net in POWER else 0.4


def partner(net):
    """The other half of a differential net, by its last letter."""
    ends = {"p": "n", "n": "p"}
    return net[:-1] + ends[net[-1]] if net[-1] in ends else None


def ptap(cell, x0, x1, y):
    box(cell, "activ", x0, y, x1, y + 0.78)
    box(cell, "psd", x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.81)
    box(cell, "substrate", x0, y, x1, y + 0.78)
    contacts(cell, x0 + 0.07, y + 0.14, x1 - 0.07, y + 0.64)
    box(cell, "metal1", x0 + 0.02, y + 0.09, x1 - 0.02, y + 0.69)


def draw(name):
    ports, instances = subcircuit(name)
    kit_library = gdstk.read_gds(str(KIT))
    kit = {cell.name: cell for cell in kit_library.cells}
    library, drawn = {}, gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    placed = {instance for row in ROWS[name] for instance in row}
    missing = set(instances) - placed - {"xwires"}
    if missing:
        raise SystemExit(f"{name}: no place for {', '.join(sorted(missing))}")

    # devices and their pins, row by row
    rows, y, plates = [], 0.0, []
    for row in ROWS[name]:
        pins, x, height, previous = [], 0.0, 0.0, None
        ptap_y = y
        y_devices = y + 0.78 + 1.2
        for instance in row:
            nodes, model, values = instances[instance]
            for device, connections, turned in device_of(library, kit, instance, model, values, nodes):
                if previous is not None:
                    x += NPN_GAP if model == previous == "npn13g2" else DEVICE_GAP
                previous = model
                x0, y0, x1, y1 = device.box()
                if turned:
                    x0, y0, x1, y1 = -y1, x0, -y0, x1
                origin = (snap(x - x0), snap(y_devices - y0))
                top.add(gdstk.Reference(device.cell, origin, rotation=math.pi / 2 if turned else 0))
                for role, node in connections.items():
                    if role in device.pins:
                        px, py, level = device.pins[role]
                        if turned:
                            px, py = -py, px
                        pins.append((origin[0] + px, origin[1] + py, level, node))
                if device.plate:
                    x0p, y0p, x1p, y1p = device.plate
                    plates.append((origin[0] + x0p, origin[1] + y0p, origin[0] + x1p, origin[1] + y1p))
                x += x1 - x0
                height = max(height, y1 - y0)
        x += DEVICE_GAP
        ptap(top, -1.8, x + 0.8, ptap_y)
        pins += [(-1.3, ptap_y + 0.39, 1, "vss"), (x + 0.3, ptap_y + 0.39, 1, "vss")]
        columns = sorted(pins)
        for left, right in zip(columns, columns[1:]):
            if right[0] - left[0] < (drop_width(left[3]) + drop_width(right[3])) / 2 + SPACE:
                raise SystemExit(f"{name}: pins at {left[:2]} and {right[:2]} are too close for two stubs")
        channel = y_devices + height + ROW_GAP
        nets = sorted({pin[3] for pin in pins}, key=lambda net: (net not in POWER, net))
        order = ORDER.get(name, {}).get(len(rows), [...])
        rest = [net for net in nets if net not in POWER and net not in order]
        nets = [net for net in nets if net in POWER]
        for net in order:
            nets += rest if net is ... else [net]
        tracks, shields, level = {}, [], channel
        for net in nets:
            width = POWER_TRACK if net in POWER or net == SHIELD else TRACK
            if net == SHIELD:
                shields.append(snap(level + width / 2))
            elif net != GAP:
                tracks[net] = snap(level + width / 2)
            level += width + TRACK_PITCH - TRACK
        rows.append((pins, tracks, x))

        # Shields are vss tracks across the row, tied down at both ends to the row's tap.
        for shield in shields:
            for end in (-1.3, x + 0.3):
                box(top, "metal3", end - POWER_STUB / 2, ptap_y + 0.39, end + POWER_STUB / 2, shield + 0.5)
                via_stack(top, end, shield, 3, 4, 2)
            box(top, "metal4", -1.55, shield - POWER_TRACK / 2, x + 0.55, shield + POWER_TRACK / 2)
        y = level + ROW_GAP

    # stubs and tracks
    reach, channel_of = {}, {}
    for index, (pins, tracks, _) in enumerate(rows):
        for net, track in tracks.items():
            channel_of[net, track] = index
        for px, py, level, net in pins:
            cuts = 2 if net in POWER else 1
            via_stack(top, px, py, min(level, 3), max(level, 3), cuts)
            width = POWER_STUB if net in POWER else STUB
            box(top, "metal3", px - width / 2, py, px + width / 2, tracks[net] + 0.15)
            via_stack(top, px, tracks[net], 3, 4, cuts, track=True)
            reach.setdefault((net, tracks[net]), []).append(px)

    # spines for nets in more than one channel
    spans = {}
    for (net, track), xs in reach.items():
        spans.setdefault(net, []).append((track, min(xs), max(xs)))
    used = []
    for net in sorted(spans, key=lambda net: (net not in POWER, net)):
        pieces = spans[net]
        if len(pieces) > 1:
            centre = sum(x0 + x1 for _, x0, x1 in pieces) / (2 * len(pieces))
            low, high = min(track for track, _, _ in pieces), max(track for track, _, _ in pieces)
            slot = snap(round(centre / SPINE_PITCH) * SPINE_PITCH)
            step = 0
            while (any(abs(slot - other) < SPINE_PITCH - 0.01 for other in used)
                   or any(x0 - 1.0 < slot < x1 + 1.0 and low < y1 and y0 < high for x0, y0, x1, y1 in plates)):
                step += 1
                slot = snap(round(centre / SPINE_PITCH + (step + 1) // 2 * (1 if step % 2 else -1)) * SPINE_PITCH)
            used.append(slot)
            width = SPINE * 2 if net in POWER else SPINE
            tracks_y = [track for track, _, _ in pieces]
            box(top, "metal5", slot - width / 2, min(tracks_y) - 0.2, slot + width / 2, max(tracks_y) + 0.2)
            for track in tracks_y:
                via_stack(top, slot, track, 4, 5, 2 if net in POWER else 1, track=True)
            pieces = [(track, min(x0, slot), max(x1, slot)) for track, x0, x1 in pieces]
        extra = EXTRA.get(name, {}).get(net, 0.0)
        if extra:
            track, x0, x1 = pieces[0]
            pieces[0] = (track, max(0.0, x0 - extra), x1 + max(0.0, extra - x0))
        spans[net] = pieces

    # The shorter half of a pair grows towards its partner to the same length in each channel,
    # so that neither half carries more wire than the other.
    for net, pieces in spans.items():
        other = partner(net)
        balanced = []
        for track, x0, x1 in pieces:
            for other_track, y0, y1 in spans.get(other, []):
                if channel_of[other, other_track] != channel_of[net, track]:
                    continue
                grow = max(0.0, (y1 - y0) - (x1 - x0))
                if y0 + y1 > x0 + x1:
                    right = min(grow, max(0.0, y1 - x1))
                else:
                    right = grow - min(grow, max(0.0, x0 - y0))
                x0, x1 = x0 - (grow - right), x1 + right
            balanced.append((track, x0, x1))
        for track, x0, x1 in balanced:
            width = POWER_TRACK if net in POWER else TRACK
            box(top, "metal4", x0 - 0.25, track - width / 2, x1 + 0.25, track + width / 2)

    # port labels on their Metal4 tracks
    for port in ports:
        track, x0, _ = spans[port][0]
        top.add(gdstk.Label(port, (snap(x0), track), layer=LAYER["metal4"][0], texttype=LABEL))

    drawn.add(top, *top.dependencies(True))
    return drawn


def unwired(name):
    """The block's wire-load subcircuit with nothing in it, for the schematic of a drawn block."""
    text = (ROOT / "cells" / "wires" / f"{name}.spice").read_text()
    header = re.search(r"^\.subckt .*?(?=^[^+])", text, re.M | re.S)[0]
    return f"* {name} drawn: its wires are extracted\n{header}.ends\n"


def main():
    parser = argparse.ArgumentParser(description="draw the coding core's blocks")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("blocks", nargs="*", default=list(ROWS))
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        path = Path(args.out) / f"{name}.gds"
        draw(name).write_gds(str(path))
        (Path(args.out) / f"{name}_unwired.spice").write_text(unwired(name))
        print(path)


if __name__ == "__main__":
    main()
