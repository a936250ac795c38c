"""Fuse sense latch layout"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CONTACT, DROP, SD, SD_INNER, SPINE, TRACK, VIA2, Canvas, CentredFinger, Mos,  # noqa: E402
                     PolyStrip, Resistor, mim_unit, resistor_markers, snap, tap_ring, via1_column,
                     via3_landing, write_leaf)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BITS = [5, 4, 3, 2, 1, 0]

# Transistors of one slice: model, total width, length, fingers, drain, gate, source, bulk
SLICE_MOS = {
    "xby": ("pfet_01v8_lvt", 8, 0.35, 1, "m", "mrgh", "vin", "vin"),
    "xswg": ("nfet_01v8", 4, 0.15, 1, "sg", "en", "vss", "vss"),
    "xswf": ("nfet_01v8", 4, 0.15, 1, "sf", "en", "vss", "vss"),
    "xpa": ("pfet_01v8_lvt", 1, 1, 1, "a", "b", "f", "f"),
    "xpb": ("pfet_01v8_lvt", 1, 1, 1, "b", "a", "g", "g"),
    "xna": ("nfet_01v8", 0.5, 0.5, 1, "a", "b", "vss", "vss"),
    "xnb": ("nfet_01v8", 0.5, 0.5, 1, "b", "a", "vss", "vss"),
    "xea": ("nfet_01v8", 0.42, 0.15, 1, "a", "eq", "vss", "vss"),
    "xeb": ("nfet_01v8", 0.42, 0.15, 1, "b", "eq", "vss", "vss"),
    "xeqab": ("nfet_01v8", 1, 0.15, 1, "a", "eq", "b", "vss"),
    "xcl": ("nfet_01v8", 0.42, 0.15, 1, "b", "pokb", "vss", "vss"),
    "xcd": ("nfet_01v8", 0.42, 0.15, 1, "a", "vss", "vss", "vss"),
    "xo1n": ("nfet_01v8", 0.42, 0.15, 1, "bb", "b", "vss", "vss"),
    "xo1p": ("pfet_01v8", 0.42, 0.15, 1, "bb", "b", "vin", "vin"),
    "xdmn": ("nfet_01v8", 0.42, 0.15, 1, "ab", "a", "vss", "vss"),
    "xdmp": ("pfet_01v8", 0.42, 0.15, 1, "ab", "a", "vin", "vin"),
    "xo2n": ("nfet_01v8", 0.65, 0.15, 1, "fuse", "bb", "vss", "vss"),
    "xo2p": ("pfet_01v8", 1, 0.25, 1, "fuse", "bb", "vin", "vin"),
    "xgn1": ("nfet_01v8", 1, 0.15, 1, "pn", "pg", "gm", "vss"),
    "xgn2": ("nfet_01v8", 1, 0.15, 1, "gm", "pokh", "vss", "vss"),
    "xgp1": ("pfet_01v8", 1, 0.15, 1, "pn", "pg", "vin", "vin"),
    "xgp2": ("pfet_01v8", 1, 0.15, 1, "pn", "pokh", "vin", "vin"),
    "xdn": ("nfet_01v8", 1, 0.15, 1, "pgate", "pn", "vss", "vss"),
    "xdp": ("pfet_01v8", 1, 0.25, 1, "pgate", "pn", "vin", "vin"),
    "xhold": ("nfet_01v8", 1, 0.15, 1, "pgate", "pokb", "vss", "vss"),
    "xprog": ("nfet_01v8", 50, 0.15, 10, "f", "pgate", "vss", "vss"),
}

# Poly strips of one slice (res_generic_po, the link's width): width, length, bottom node, top node
SLICE_RES = {
    "xrsf": (0.5, 92, "f", "sf"),
    "xrsg": (0.5, 92, "g", "sg"),
    "xrref": (0.5, 13.8, "g", "m"),
    "xrmrg": (0.5, 15.7, "m", "vin"),
}

# Latch capacitors (cap_mim_m3_1): width, length, top plate; bottom plates on vss
SLICE_CAP = {"xca": (4, 4, "a"), "xcb": (4, 4, "b")}

# Shared buffers, enable, eq gate and delay line
SHARED_MOS = {
    "xpokbn": ("nfet_01v8", 0.65, 0.15, 1, "pokb", "pok", "vss", "vss"),
    "xpokbp": ("pfet_01v8", 1, 0.15, 1, "pokb", "pok", "vin", "vin"),
    "xpokhn": ("nfet_01v8", 0.65, 0.15, 1, "pokh", "pokb", "vss", "vss"),
    "xpokhp": ("pfet_01v8", 1, 0.15, 1, "pokh", "pokb", "vin", "vin"),
    "xrdbn": ("nfet_01v8", 0.65, 0.15, 1, "rdb", "rd", "vss", "vss"),
    "xrdbp": ("pfet_01v8", 1, 0.15, 1, "rdb", "rd", "vin", "vin"),
    "xenn": ("nfet_01v8", 1, 0.15, 1, "en", "rdb", "vss", "vss"),
    "xenp": ("pfet_01v8", 4, 0.15, 1, "en", "rdb", "vin", "vin"),
    "xcdel": ("nfet_01v8", 8, 4, 1, "vss", "rdc", "vss", "vss"),
    "xdl1n": ("nfet_01v8", 0.65, 0.15, 1, "rddb", "rdc", "vss", "vss"),
    "xdl1p": ("pfet_01v8", 1, 0.15, 1, "rddb", "rdc", "vin", "vin"),
    "xdl2n": ("nfet_01v8", 0.65, 0.15, 1, "rdd", "rddb", "vss", "vss"),
    "xdl2p": ("pfet_01v8", 1, 0.15, 1, "rdd", "rddb", "vin", "vin"),
    "xeqp1": ("pfet_01v8", 2, 0.15, 1, "eqm", "rdd", "vin", "vin"),
    "xeqp2": ("pfet_01v8", 2, 0.15, 1, "eq", "rdb", "eqm", "vin"),
    "xeqn1": ("nfet_01v8", 1, 0.15, 1, "eq", "rdb", "vss", "vss"),
    "xeqn2": ("nfet_01v8", 1, 0.15, 1, "eq", "rdd", "vss", "vss"),
    "xmrgbn": ("nfet_01v8", 0.65, 0.15, 1, "mrgb", "mrg", "vss", "vss"),
    "xmrgbp": ("pfet_01v8", 1, 0.15, 1, "mrgb", "mrg", "vin", "vin"),
    "xmrghn": ("nfet_01v8", 0.65, 0.15, 1, "mrgh", "mrgb", "vss", "vss"),
    "xmrghp": ("pfet_01v8", 1, 0.15, 1, "mrgh", "mrgb", "vin", "vin"),
}

# Delay resistor (res_high_po, bulk vss): width, length, straight segments, first node, second node.
# LVS adds the segments in series.
SHARED_RES = {"xrdel": (0.35, 200, 2, "en", "rdc")}

# Shared row: pairs of an nfet below the channel and a pfet above it, whose columns line up,
# from the left; the channel levels keep every drop from below clear of every drop from above.
SHARED_PAIRS = [("xpokbn", "xpokbp"), ("xpokhn", "xpokhp"), ("xrdbn", "xrdbp"), ("xenn", "xenp"),
                ("xdl1n", "xdl1p"), ("xdl2n", "xdl2p"), ("xeqn1", "xeqp2"), ("xeqn2", "xeqp1"),
                ("xmrgbn", "xmrgbp"), ("xmrghn", "xmrghp"), ("xcdel", None)]
SHARED_LEVELS = [["vss"], ["pok"], ["rd"], ["mrg"], ["pokb"], ["pokh"], ["rdb"], ["rdc"], ["rddb"], ["rdd"],
                 ["eq"], ["eqm"], ["mrgb"], ["mrgh"], ["en"], ["vin"]]
SHARED_SPINES = ["vss", "vin", "en", "eq", "pokb", "pokh", "mrgh", "rdc"]
SPINE_PITCH = 0.8
RES_GAP = 0.4

# Rows of one slice from the bottom, in rings: name, ring kind, ring net, arrangement.
# A mirrored row lists (device, outer net, inner net) outward from the centre line on each side,
# with the gate pads outward, and may hold one centred device. A packed row lists devices from the left.
SLICE_ROWS = [
    ("logic", "p", "vss", [
        ("packed", ["xgn1", "xgn2", "xdn", "xhold", "xo2n"]),
    ]),
    ("pfets", "n", "vin", [
        ("mirrored", None,
         [("xdmp", "vin", "ab"), ("xgp1", "vin", "pn"), ("xgp2", "vin", "pn")],
         [("xo1p", "vin", "bb"), ("xo2p", "vin", "fuse"), ("xdp", "vin", "pgate")]),
    ]),
    ("latch", "p", "vss", [
        ("mirrored", None,
         [("xea", "vss", "a"), ("xcd", "vss", "a"), ("xdmn", "vss", "ab")],
         [("xeb", "vss", "b"), ("xcl", "vss", "b"), ("xo1n", "vss", "bb")]),
        ("mirrored", "xeqab", [("xna", "vss", "a")], [("xnb", "vss", "b")]),
    ]),
]

# Mirror pairs that check_tables() holds to equal sizes
MIRROR = [("xpa", "xpb"), ("xna", "xnb"), ("xca", "xcb"), ("xea", "xeb"), ("xcd", "xcl"),
          ("xdmn", "xo1n"), ("xdmp", "xo1p"), ("xrsf", "xrsg"), ("xswf", "xswg")]

# Nets on the left (a) side and their mirror images
SIDE = {"a": -1, "b": 1, "ab": -1, "bb": 1, "f": -1, "g": 1, "sf": -1, "sg": 1}

# Channel tracks above each row, from the bottom. Nets in one level share its height, one
# on each side of the centre line. A cross-coupled gate reaches the other side's spine on a
# level of its own ("~"), so the two crossings have equal lengths one track apart.
CHANNELS = {
    "prog": [["pgate"]],
    "logic": [["vss"], ["pokh"], ["pokb"], ["gm"], ["pn"], ["pg"], ["fuse"], ["pgate"], ["bb"]],
    "pfets": [["vin"], ["pokh"], ["a", "b"], ["ab", "bb"], ["pn"], ["pg"], ["fuse"], ["pgate"]],
    "latch0": [["eq"], ["pokb"], ["vss"], ["a", "b"], ["ab", "bb"]],
    "latch": [["vss"], ["eq"], ["a", "b"], ["a~"], ["b~"]],
    "wells": [["f", "g"], ["a", "b"], ["a~"], ["b~"]],
    "margin": [["vin"], ["mrgh"]],
    "switch": [["sf", "sg"], ["en"], ["vss"]],
}

# Nets shared by every slice run as buses across the block
BUSES = {"vss", "vin", "en", "eq", "pokb", "pokh", "mrgh"}

# Spines of one slice (met3), x from the centre line
SPINES = {"a": -0.8, "b": 0.8, "ab": -1.6, "bb": 1.6, "pg": -2.4, "pgate": 2.4, "pn": 3.2, "fuse": 4.0}

# Ports: per bit, and shared
PORTS = ["vin", "vss", "rd", "pok", "mrg"] + [f"{name}{bit}" for name in ("pg", "f", "fuse") for bit in BITS]

# Program switch straps and trunks. The kit allows 2.8 mA/um of met2 and 6.8 mA/um of met3
# (DCCURRENTDENSITY AVERAGE in the sky130 tech LEF), and the program current is 12 mA.
PROGRAM_MA = 12.0
MET2_MA_PER_UM = 2.8
MET3_MA_PER_UM = 6.8
PROG_STRAPS = ["vss", "f", "vss", "f"]
STRAP_GAP = 0.4
F_TRUNK = 2.0
VSS_TRUNK = 1.6
VSS_BUS = 4.6

PITCH = 14.2
STRIP_GAP = 0.4
CENTRE_GAP = 0.4
RING_MARGIN = 0.6
BLOCK_GAP = 1.2
PAD_REACH = 0.615
STRIP_X = 0.4
REF_X = 2.0
CAP_X = 1.0
CAP_CLEAR = 1.7
CAP_TAB = 1.4


def ring_right(x, right):
    """Widen a ring until the contacts along its long sides end at least 0.12 um inside the tap (licon.7)."""
    pitch = CONTACT + 0.17
    count = -(-(right - x + 0.14) // pitch)
    return snap(x + count * pitch - 0.14)


def model_of(name):
    return SLICE_MOS.get(name) or SHARED_MOS[name]


def length_of(name):
    model, w, l, fingers = model_of(name)[:4]
    return 2 * SD + fingers * l + (fingers - 1) * SD_INNER


def check_tables():
    placed = {}
    for _, _, rail, rows in SLICE_ROWS:
        for row in rows:
            names = row[1] if row[0] == "packed" else [row[1]] + [d for d, _, _ in row[2] + row[3]]
            for name in names:
                if name is None:
                    continue
                placed[name] = placed.get(name, 0) + 1
                if SLICE_MOS[name][7] != rail:
                    raise ValueError(f"{name} has its bulk on {SLICE_MOS[name][7]}, but sits in the {rail} ring")
            if row[0] == "mirrored":
                for name, outer, inner in row[2] + row[3]:
                    if {outer, inner} != {SLICE_MOS[name][4], SLICE_MOS[name][6]}:
                        raise ValueError(f"{name} is drawn between {outer} and {inner}")
    for name in ("xprog", "xpa", "xpb", "xby", "xswf", "xswg"):
        placed[name] = placed.get(name, 0) + 1
    for name in SLICE_MOS:
        if placed.get(name) != 1:
            raise ValueError(f"{name} is placed {placed.get(name, 0)} times")
    sizes = {name: entry[:4] for name, entry in SLICE_MOS.items()}
    sizes.update({name: entry[:2] for name, entry in {**SLICE_RES, **SLICE_CAP}.items()})
    for left, right in MIRROR:
        if sizes[left] != sizes[right]:
            raise ValueError(f"{left} and {right} differ in size")
    shared = [name for pair in SHARED_PAIRS for name in pair if name]
    if sorted(shared) != sorted(SHARED_MOS):
        raise ValueError("the shared row does not hold every shared device once")
    for lower, upper in SHARED_PAIRS:
        if upper and length_of(lower) != length_of(upper):
            raise ValueError(f"{lower} and {upper} do not line up")
    model, w, l, fingers = SLICE_MOS["xprog"][:4]
    strap = (w / fingers - (len(PROG_STRAPS) - 1) * STRAP_GAP) / len(PROG_STRAPS)
    if min(PROG_STRAPS.count(net) for net in ("f", "vss")) * strap * (MET2_MA_PER_UM + MET3_MA_PER_UM) < PROGRAM_MA:
        raise ValueError("the program switch straps carry less than the program current")
    if min(F_TRUNK * MET3_MA_PER_UM, VSS_TRUNK * (MET2_MA_PER_UM + MET3_MA_PER_UM), VSS_BUS * MET2_MA_PER_UM) < PROGRAM_MA:
        raise ValueError("a program current trunk is too narrow")


class Tracks:
    """Horizontal met2 tracks above a row, met1 drops from terminals, via1 where they meet.

    Keys of one level share its height; finish() refuses two that come too close.
    """

    def __init__(self, canvas, y, levels, pitch=0.5):
        self.canvas = canvas
        self.levels = levels
        self.y = {}
        for k, level in enumerate(levels):
            for key in level:
                self.y[key] = snap(y + TRACK / 2 + k * pitch)
        self.reach = {key: [] for key in self.y}
        self.drops = []
        self.top = snap(y + (len(levels) - 1) * pitch + TRACK)
        self.bottom = snap(y)

    def key(self, net, x):
        if net in SIDE and SIDE[net] * x < 0 and f"{net}~" in self.y:
            return f"{net}~"
        return net

    def drop(self, net, x, y_from):
        key = self.key(net, x)
        if key not in self.y:
            raise ValueError(f"net {net} has no track at {self.bottom}")
        y = self.y[key]
        reach = 0.16 if y > y_from else -0.16
        low, high = min(y_from, y + reach), max(y_from, y + reach)
        for other, ox, olow, ohigh in self.drops:
            if other != net and abs(ox - x) < DROP + 0.14 and low < ohigh + 0.14 and olow < high + 0.14:
                raise ValueError(f"drops of {net} and {other} meet at x = {x:.3f}, {ox:.3f}")
        self.drops.append((net, x, low, high))
        self.canvas.vwire("met1", x, low, high, DROP)
        self.canvas.via1(x, y)
        self.reach[key].append(x)

    def touch(self, key, x):
        self.reach[key].append(x)

    def span(self, key):
        xs = self.reach[key]
        return (min(xs) - 0.2, max(xs) + 0.2) if xs else None

    def finish(self):
        for level in self.levels:
            spans = sorted((self.span(key), key) for key in level if self.span(key))
            for (first, a), (second, b) in zip(spans, spans[1:]):
                if second[0] - first[1] < 0.3:
                    raise ValueError(f"tracks {a} and {b} meet at {self.bottom}")
        for key in self.y:
            span = self.span(key)
            if span:
                self.canvas.hwire("met2", span[0], span[1], self.y[key], TRACK)


def place_mos(canvas, name, x, y, columns, pad_side="right", flip=False):
    """Draw one device of the tables at x; return it and its drops as (net, x, y)."""
    model, w, l, fingers, drain, gate, source, _ = model_of(name)
    mos = Mos(canvas, x, y, model[0], snap(w / fingers), l, fingers=fingers, lvt=model.endswith("lvt"),
              flip=flip, pad_side=pad_side)
    edge = y if flip else y + w / fingers
    drops = [(net, cx, edge) for cx, net in zip(mos.columns, columns)]
    drops.append((gate, *mos.gate))
    return mos, drops


def draw_row(canvas, y, row, left_edge):
    """Draw one row of a slice; return its drops and its top."""
    drops = []
    top = y
    if row[0] == "packed":
        x = left_edge
        for name in row[1]:
            _, _, _, _, drain, _, source, _ = model_of(name)
            mos, found = place_mos(canvas, name, x, y, [source, drain])
            drops += found
            x = mos.bbox[2] + STRIP_GAP
            top = max(top, mos.bbox[3])
        return drops, top, x - STRIP_GAP

    _, centre, left, right = row
    start = CENTRE_GAP
    if centre:
        model, w, l, _, drain, gate, source, _ = SLICE_MOS[centre]
        finger = CentredFinger(canvas, -(0.58 + l) / 2, y, model[0], w, l)
        drops.append((gate, *finger.gate))
        top = max(top, finger.bbox[3])
        start = (0.58 + l) / 2 + STRIP_GAP
        canvas.centre = finger
    inner = {}
    for side, strips in ((-1, left), (1, right)):
        edge = start
        for name, outer, inner_net in strips:
            length = length_of(name)
            x = -edge - length if side < 0 else edge
            columns = [outer, inner_net] if side < 0 else [inner_net, outer]
            mos, found = place_mos(canvas, name, x, y, columns, pad_side="left" if side < 0 else "right")
            inner[name] = mos.columns[1] if side < 0 else mos.columns[0]
            if centre and strips.index((name, outer, inner_net)) == 0:
                # Join the centred device to the first device on each side in met1, below the tracks
                column = canvas.centre.columns[0 if side < 0 else 1]
                half = min(mos.w, SLICE_MOS[centre][1]) / 2
                canvas.hwire("met1", min(column, inner[name]), max(column, inner[name]), y + half, 0.3)
                implant = "nsdm" if model[0] == "n" else "psdm"
                canvas.box(implant, min(column, inner[name]), y - 0.125, max(column, inner[name]), y + 2 * half + 0.125)
            drops += found
            edge += length + PAD_REACH + STRIP_GAP
            top = max(top, mos.bbox[3])
    return drops, top, edge - STRIP_GAP


def draw_ring_rows(canvas, y, rows, kind, rail, names, left_edge, right_edge, channels):
    """Draw rows in one ring with a channel above each; return the channels and the top."""
    cursor = y + RING_MARGIN
    found = []
    for k, row in enumerate(rows):
        drops, top, _ = draw_row(canvas, cursor, row, left_edge + RING_MARGIN)
        found.append((drops, top))
        if k < len(rows) - 1:
            tracks = Tracks(canvas, top + 0.3, CHANNELS[names[k]])
            for drop in drops:
                tracks.drop(*drop)
            channels.append(tracks)
            cursor = tracks.top + 0.5
    top = found[-1][1]
    ring = tap_ring(canvas, left_edge, y, right_edge, top + 0.45, kind)
    tracks = Tracks(canvas, ring[3] + 0.585, CHANNELS[names[-1]])
    for drop in found[-1][0]:
        tracks.drop(*drop)
    tie = left_edge + 0.2
    canvas.mcon(tie, ring[3], pad=False)
    tracks.drop(rail, tie, ring[3])
    channels.append(tracks)
    return tracks.top


def draw_prog(canvas, y, channels):
    """Draw the program switch on the VSS bus, with its straps and trunks; return the top."""
    model, w, l, fingers, drain, gate, source, _ = SLICE_MOS["xprog"]
    finger = w / fingers
    half = PITCH / 2

    # Draw the bus along the bottom edge and the switch above it
    canvas.box("met2", -half, 0, half, VSS_BUS)
    x = snap(-half + F_TRUNK + 1.4)
    dy = snap(VSS_BUS + 1.2)
    mos, _ = place_mos(canvas, "xprog", x, dy, [source, drain] * fingers)
    ring_x0, ring_x1 = x - RING_MARGIN, mos.bbox[2] + 0.4

    # Strap the columns in met2 and met3, vss to the right trunk and f to the left one
    strap = (finger - (len(PROG_STRAPS) - 1) * STRAP_GAP) / len(PROG_STRAPS)
    f_x = (-half + 0.8, -half + 0.8 + F_TRUNK)
    vss_x = (mos.bbox[2] + 0.5, mos.bbox[2] + 0.5 + VSS_TRUNK)
    columns = {"vss": mos.source, "f": mos.drain}
    for k, net in enumerate(PROG_STRAPS):
        y0 = dy + k * (strap + STRAP_GAP)
        y1 = y0 + strap
        x0, x1 = (min(columns["vss"]) - 0.2, vss_x[1]) if net == "vss" else (f_x[0], max(columns["f"]) + 0.2)
        for layer in ("met2", "met3"):
            canvas.box(layer, x0, y0, x1, y1)
        canvas.cuts("via2", x0 + 0.3, y0, x1 - 0.3, y1, VIA2, VIA2, margin=0.1)
        for cx in columns[net]:
            via1_column(canvas, cx, y0, y1)

    # Run the trunks: vss down to the bus, f down to the block's edge in met3 alone
    top = dy + finger
    canvas.box("met2", vss_x[0], 0, vss_x[1], top)
    canvas.box("met3", vss_x[0], VSS_BUS - 1.0, vss_x[1], top)
    canvas.cuts("via2", vss_x[0], VSS_BUS - 1.0, vss_x[1], dy, VIA2, VIA2, margin=0.1)
    canvas.box("met3", f_x[0], 0, f_x[1], top)
    canvas.port_f = ((f_x[0] + f_x[1]) / 2, 1.0)
    canvas.f_trunk = f_x

    # Channel for the gate above the switch, in the ring of the logic row
    tracks = Tracks(canvas, mos.bbox[3] + 0.3, CHANNELS["prog"])
    tracks.drop(gate, *mos.gate)
    channels.append(tracks)
    return dy - RING_MARGIN, tracks.top + 0.5, (ring_x0, ring_x1)


def draw_wells(canvas, y, channels):
    """xpa and xpb, each in its own well tied to its source; return the top."""
    tops = []
    drops = []
    for name, side in (("xpa", -1), ("xpb", 1)):
        model, w, l, _, drain, gate, source, bulk = SLICE_MOS[name]
        length = length_of(name)
        inner_x = 1.7
        x = -inner_x - length if side < 0 else inner_x
        columns = [source, drain] if side < 0 else [drain, source]
        mos, found = place_mos(canvas, name, x, y + RING_MARGIN, columns, pad_side="left" if side < 0 else "right")
        drops += found
        x0, x1 = (x - PAD_REACH - RING_MARGIN, x + length + RING_MARGIN) if side < 0 else \
            (x - RING_MARGIN, x + length + PAD_REACH + RING_MARGIN)
        ring = tap_ring(canvas, x0, y, x1, mos.bbox[3] + 0.45, "n")
        tie = x1 - 0.2 if side < 0 else x0 + 0.2
        canvas.mcon(tie, ring[3], pad=False)
        drops.append((bulk, tie, ring[3]))
        tops.append(ring[3])
    tracks = Tracks(canvas, max(tops) + 0.585, CHANNELS["wells"])
    for drop in drops:
        tracks.drop(*drop)
    channels.append(tracks)
    return tracks


def draw_strips(canvas, y, wells, channels):
    """Draw the poly strips above the wells, xby beside them and the switches on top; return the points the caps need."""
    strips = {}
    for name, x in (("xrsf", -STRIP_X - 0.5), ("xrsg", STRIP_X), ("xrref", REF_X)):
        w, l, bottom, top = SLICE_RES[name]
        strips[name] = PolyStrip(canvas, x, y, w, l)
    w, l, bottom, top = SLICE_RES["xrmrg"]
    upper = strips["xrref"].y + strips["xrref"].height + 0.4
    strips["xrmrg"] = PolyStrip(canvas, REF_X, upper, w, l)

    # Drop the lower heads to the wells channel, join the two heads on m
    for name in ("xrsf", "xrsg", "xrref"):
        wells.drop(SLICE_RES[name][2], *strips[name].bottom)
    m_low, m_high = strips["xrref"].top, strips["xrmrg"].bottom
    canvas.vwire("met1", m_low[0], m_low[1], m_high[1], 0.44)

    # Place xby beside the column in its own ring on vin, its drain joined to m
    model, w, l, _, drain, gate, source, bulk = SLICE_MOS["xby"]
    bx = snap(REF_X + 0.5 + 1.4)
    by = snap(m_low[1] - 1.0)
    mos, found = place_mos(canvas, "xby", bx, by, [drain, source])
    canvas.hwire("met1", m_low[0], mos.columns[0], (m_low[1] + m_high[1]) / 2, 0.3)
    ring = tap_ring(canvas, bx - RING_MARGIN, by - RING_MARGIN, mos.bbox[2] + 0.4, mos.bbox[3] + 0.45, "n")
    tie = bx - RING_MARGIN + 0.2
    canvas.mcon(tie, ring[3], pad=False)
    margin = Tracks(canvas, ring[3] + 0.585, CHANNELS["margin"])
    for drop in found[1:]:
        margin.drop(*drop)
    margin.drop("vin", tie, ring[3])
    margin.drop("vin", *strips["xrmrg"].top)
    channels.append(margin)

    # Place the switches above the long strips, gates below
    top = strips["xrsf"].y + strips["xrsf"].height
    switch = Tracks(canvas, top + 0.4, CHANNELS["switch"])
    for name in ("xrsf", "xrsg"):
        switch.drop(SLICE_RES[name][3], *strips[name].top)
    sy = snap(switch.top + 1.3)
    row = ("mirrored", None, [("xswf", "vss", "sf")], [("xswg", "vss", "sg")])
    drops = []
    edge = snap(STRIP_X + 0.25 - 0.145)
    for side, (name, outer, inner) in ((-1, row[2][0]), (1, row[3][0])):
        length = length_of(name)
        x = -edge - length if side < 0 else edge
        columns = [outer, inner] if side < 0 else [inner, outer]
        mos, found = place_mos(canvas, name, x, sy, columns, pad_side="left" if side < 0 else "right", flip=True)
        drops += found
    for drop in drops:
        switch.drop(*drop)
    reach = ring_right(0, 2 * (length_of("xswf") + edge + PAD_REACH + RING_MARGIN)) / 2
    ring = tap_ring(canvas, -reach, sy - 0.49 - 0.45, reach, sy + model_of("xswf")[1] + RING_MARGIN, "p")
    canvas.mcon(0, ring[1], pad=False)
    switch.drop("vss", 0, ring[1])
    channels.append(switch)
    return upper + strips["xrmrg"].height, ring[3] + 0.2


def draw_caps(canvas, y, channels):
    """Place xca and xcb as mirror images above the short strips; return the straps to the a and b spines."""
    w, l, _ = SLICE_CAP["xca"]
    bus = Tracks(canvas, y, [["vss"]])
    straps = []
    plate_y = snap(y + TRACK + 0.3)
    for name, side in (("xca", -1), ("xcb", 1)):
        x0 = -CAP_X - w if side < 0 else CAP_X
        capm_y = plate_y + CAP_TAB
        canvas.box("met3", x0 - 0.3, plate_y - 1.0, x0 + w + 0.3, capm_y + l + 0.3)
        mim_unit(canvas, x0, capm_y, w, l)
        canvas.cuts("via2", x0, bus.y["vss"] - 0.1, x0 + w, bus.y["vss"] + 0.1, VIA2, VIA2)
        canvas.box("met2", x0 - 0.1, bus.y["vss"] - 0.25, x0 + w + 0.1, bus.y["vss"] + 0.25)
        bus.touch("vss", x0)
        straps.append((SLICE_CAP[name][2], snap(plate_y - 1.0 - CAP_CLEAR), snap(capm_y + l / 2)))
    channels.append(bus)
    return straps, capm_y + l + 0.3


def draw_slice(layout):
    """Draw one bit slice into its own cell, centred on x = 0; return it and the points the top needs."""
    canvas = Canvas(layout, "efuse_slice")
    channels = []
    half = PITCH / 2

    # Program switch and logic row in one ring
    ring_y, cursor, (ring_x0, ring_x1) = draw_prog(canvas, 0.0, channels)
    logic = SLICE_ROWS[0]
    drops, top, right = draw_row(canvas, cursor, logic[3][0], ring_x0 + RING_MARGIN)
    ring = tap_ring(canvas, ring_x0, ring_y, max(ring_x1, right + 0.4), top + 0.45, "p")
    tracks = Tracks(canvas, ring[3] + 0.585, CHANNELS["logic"])
    for drop in drops:
        tracks.drop(*drop)
    tie = ring_x0 + 0.2
    canvas.mcon(tie, ring[3], pad=False)
    tracks.drop("vss", tie, ring[3])
    channels.append(tracks)
    y = tracks.top + BLOCK_GAP

    # Output and gate pfets, then the latch nfets
    for name, kind, rail, rows in SLICE_ROWS[1:]:
        names = {"pfets": ["pfets"], "latch": ["latch0", "latch"]}[name]
        reach = max(row_reach(row) for row in rows) + RING_MARGIN
        y = draw_ring_rows(canvas, y, rows, kind, rail, names, -reach, reach, channels) + BLOCK_GAP

    # Latch pfets, strips, switches and capacitors
    wells = draw_wells(canvas, y, channels)
    caps_y, top = draw_strips(canvas, snap(wells.top + 1.0), wells, channels)
    straps, caps_top = draw_caps(canvas, snap(caps_y + 1.0), channels)

    # Join every net that reaches more than one channel with a spine
    points = {}
    for net, x in SPINES.items():
        heights = []
        for tracks in channels:
            for key in (net, f"{net}~"):
                if key in tracks.y and tracks.reach[key]:
                    tracks.touch(key, x)
                    heights.append(tracks.y[key])
        for strap_net, height, _ in straps:
            if strap_net == net:
                heights.append(height)
        if len(heights) < 2:
            raise ValueError(f"net {net} has a spine but reaches {len(heights)} tracks")
        canvas.vwire("met3", x, min(heights) - SPINE / 2, max(heights) + SPINE / 2, SPINE)
        for tracks in channels:
            for key in (net, f"{net}~"):
                if key in tracks.y and tracks.reach[key]:
                    canvas.via2(x, tracks.y[key])
        points[net] = (x, min(heights))

    # Run f up from its trunk to the wells channel
    f_x = snap(sum(canvas.f_trunk) / 2)
    wells.touch("f", f_x)
    canvas.vwire("met3", f_x, VSS_BUS, wells.y["f"] + SPINE / 2, SPINE)
    canvas.via2(f_x, wells.y["f"])

    # Strap the capacitor top plates to the a and b spines in met4, which end short of the plates
    for net, height, plate_middle in straps:
        x = SPINES[net]
        via3_landing(canvas, x, height)
        canvas.vwire("met4", x, height - 0.5, plate_middle, 1.0)

    # Keep the devices and spines clear of the next slice
    box = db.DBox()
    for name, index in canvas.index.items():
        if name != "met2":
            box += canvas.cell.dbbox_per_layer(index)
    if box.left < -half + 0.6 or box.right > half - 0.6:
        raise ValueError(f"the slice spans {box.left:.2f} to {box.right:.2f}, wider than its pitch {PITCH}")

    # Carry the buses to the slice's edges, where the next slice meets them
    buses = []
    for tracks in channels:
        for key, height in tracks.y.items():
            if key in BUSES and tracks.reach[key]:
                tracks.touch(key, -half)
                tracks.touch(key, half)
                buses.append((key, height))
        for key in tracks.y:
            if key not in BUSES and key.rstrip("~") not in SPINES and key not in ("f", "g", "sf", "sg", "gm", "m"):
                if tracks.reach[key]:
                    raise ValueError(f"net {key} has no spine")
    for tracks in channels:
        tracks.finish()

    points["f"] = canvas.port_f
    points["buses"] = buses
    points["caps_top"] = caps_top
    return canvas.cell, points


def row_reach(row):
    """Half width of a mirrored row from the centre line to its outer pad"""
    _, centre, left, right = row
    start = (0.58 + SLICE_MOS[centre][2]) / 2 + STRIP_GAP if centre else CENTRE_GAP
    return max(start + sum(length_of(name) + PAD_REACH + STRIP_GAP for name, _, _ in side) - STRIP_GAP
               for side in (left, right))


def draw(layout):
    """Create the cell efuse in layout and return it."""
    check_tables()
    canvas = Canvas(layout, "efuse")
    slice_cell, points = draw_slice(layout)

    # Place the slices side by side, flat
    for k, bit in enumerate(BITS):
        shift = db.Trans(int(round(k * PITCH / layout.dbu)), 0)
        for index in canvas.index.values():
            canvas.cell.shapes(index).insert(slice_cell.shapes(index), shift)
        x = k * PITCH
        canvas.label("met3", f"f{bit}", x + points["f"][0], points["f"][1])
        canvas.label("met3", f"pg{bit}", x + points["pg"][0], points["pg"][1])
        canvas.label("met3", f"fuse{bit}", x + points["fuse"][0], points["fuse"][1])
    layout.delete_cell(slice_cell.cell_index())

    draw_shared(canvas, points)

    # Check that every port has a label
    labels = set()
    for key, index in canvas.index.items():
        if key.endswith("_label"):
            labels |= {shape.text_string for shape in canvas.cell.shapes(index).each() if shape.is_text()}
    missing = [net for net in PORTS if net not in labels]
    if missing:
        raise ValueError(f"no label on {', '.join(missing)}")

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell



def shared_columns(name):
    """Columns of a shared device from the left, source first, so that each pair lines up"""
    _, _, _, _, drain, _, source, _ = SHARED_MOS[name]
    return [source, drain]


def draw_shared(canvas, points):
    """Draw the shared buffers beside slice 0, with the corridor of spines that meets the buses."""
    half = PITCH / 2
    buses = points["buses"]

    # Find a height free of the slice channels for the shared channel
    busy = sorted(height for _, height in buses)
    corridor = [snap(-half - 0.8 - k * SPINE_PITCH) for k in range(len(SHARED_SPINES))]
    spine_x = dict(zip(SHARED_SPINES, corridor))
    # Start the row so that its channel clears the delay strips' upper heads
    w, l, count, _, _ = SHARED_RES["xrdel"]
    strip_top = l / count + 2 * 2.08
    below = RING_MARGIN + max(SHARED_MOS[name][1] for name, _ in SHARED_PAIRS) + 0.49 + 0.45 + 0.17 + 0.585
    low = snap(max(points["caps_top"] + 2.0, strip_top + 1.0 - below))

    # Place the nfets, the channel and the flipped pfets
    res_x = snap(corridor[-1] - 1.2 - 2 * 0.35 - RES_GAP)
    widths = []
    for lower, upper in SHARED_PAIRS:
        widths.append(length_of(lower) + PAD_REACH + STRIP_GAP)
    left = snap(res_x - 2.0 - sum(widths) - RING_MARGIN)
    ny = snap(low + RING_MARGIN)
    x = left + RING_MARGIN
    lower_drops, upper_drops = [], []
    lower_top, upper_rows = ny, []
    for (lower, upper), width in zip(SHARED_PAIRS, widths):
        mos, found = place_mos(canvas, lower, x, ny, shared_columns(lower))
        lower_drops += found
        lower_top = max(lower_top, mos.bbox[3])
        upper_rows.append((upper, x))
        x += width
    n_right = x - STRIP_GAP + RING_MARGIN
    ring = tap_ring(canvas, left, low, ring_right(left, n_right), lower_top + 0.45, "p")
    tracks = Tracks(canvas, ring[3] + 0.585, SHARED_LEVELS)
    for drop in lower_drops:
        tracks.drop(*drop)
    canvas.mcon(left + 0.2, ring[3], pad=False)
    tracks.drop("vss", left + 0.2, ring[3])

    py = snap(tracks.top + 1.3)
    p_top = py
    p_right = left
    for upper, x in upper_rows:
        if upper is None:
            continue
        mos, found = place_mos(canvas, upper, x, py, shared_columns(upper), flip=True)
        upper_drops += found
        p_top = max(p_top, mos.bbox[3])
        p_right = max(p_right, mos.bbox[2])
    n_ring = tap_ring(canvas, left, py - 0.94, ring_right(left, p_right + 0.4), p_top + RING_MARGIN, "n")
    if any(low - 1.0 < height < n_ring[3] + 1.0 for height in busy):
        raise ValueError("the shared row meets a slice channel")
    canvas.mcon(left + 0.2, n_ring[1], pad=False)
    tracks.drop("vin", left + 0.2, n_ring[1])
    for drop in upper_drops:
        tracks.drop(*drop)

    # Label the inputs on their tracks
    for net in ("pok", "rd", "mrg"):
        canvas.label("met2", net, min(tracks.reach[net]) + 0.05, tracks.y[net])

    # Draw the delay resistor as two straight strips from the bottom, joined at the top
    w, l, count, first, second = SHARED_RES["xrdel"]
    strips = [Resistor(canvas, res_x + k * (w + RES_GAP), 0.0, w, l / count) for k in range(count)]
    resistor_markers(canvas, res_x, 0.0, res_x + count * w + (count - 1) * RES_GAP, strips[0].height)
    canvas.hwire("met1", strips[0].top[0], strips[1].top[0], strips[0].top[1], 0.5)
    # The two hops leave the heads at different heights, so the first clears the second head
    ends = {first: (strips[0].bottom[0], strips[0].bottom[1] + 0.5),
            second: (strips[1].bottom[0], strips[1].bottom[1] - 0.5)}
    head = strips[0].y + strips[0].height - 2.16
    if head < tracks.top + 0.5 and head + 2.16 > tracks.bottom - 0.5:
        raise ValueError("the delay strips end in the shared channel")

    # Run the spines and meet every bus of the slices
    for net, x in spine_x.items():
        heights = []
        if net in tracks.y:
            tracks.touch(net, x)
            heights.append(tracks.y[net])
        for bus, height in buses:
            if bus == net:
                canvas.hwire("met2", x - 0.2, -half + 0.2, height, TRACK)
                heights.append(height)
        if net in ends:
            ex, ey = ends[net]
            end_y = snap(ey)
            canvas.via1(ex, end_y)
            canvas.hwire("met2", ex - 0.16, x + 0.2, end_y, TRACK)
            heights.append(end_y)
        if net == "vss":
            canvas.box("met2", x - 0.2, 0, -half + 0.2, VSS_BUS)
            heights.append(VSS_BUS / 2)
        canvas.vwire("met3", x, min(heights) - SPINE / 2, max(heights) + SPINE / 2, SPINE)
        for height in heights:
            canvas.via2(x, height)
    tracks.finish()
    canvas.label("met2", "vss", -half - 0.1, VSS_BUS / 2)
    canvas.label("met2", "vin", spine_x["vin"], tracks.y["vin"])


if __name__ == "__main__":
    write_leaf(draw, os.path.join(ROOT, "build", "layout"))
