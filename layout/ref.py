"""Reference cell layout"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (Canvas, columns_of, corridor_spines, label_nets, ring_block, shared_nets,  # noqa: E402
                     string_channels, to_origin, track_order, write_leaf)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Gate of the start-up injectors xms1 and xms2
KICK = "s"

# Transistors: model, total width, length, fingers, drain, gate, source, bulk
MOS = {
    "xmp2a": ("pfet_01v8", 4, 2, 2, "p2", "pg", "vin", "vin"),
    "xmp2b": ("pfet_01v8", 4, 2, 2, "p2", "pg", "vin", "vin"),
    "xmpc2": ("pfet_01v8", 4, 2, 2, "pg", "x2", "p2", "vin"),
    "xmp1a": ("pfet_01v8", 4, 2, 2, "p1", "pg", "vin", "vin"),
    "xmp1b": ("pfet_01v8", 4, 2, 2, "p1", "pg", "vin", "vin"),
    "xmpc1": ("pfet_01v8", 4, 2, 2, "ng", "x2", "p1", "vin"),
    "xmn1": ("nfet_01v8", 10, 1, 1, "ng", "ng", "vss", "vss"),
    "xmnc2": ("nfet_01v8", 20, 1, 2, "pg", "a2", "d2", "vss"),
    "xmn2a": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2b": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2c": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2d": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2e": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2f": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2g": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmn2h": ("nfet_01v8", 10, 1, 1, "d2", "ng", "r", "vss"),
    "xmpaa": ("pfet_01v8", 4, 2, 2, "pa", "pg", "vin", "vin"),
    "xmpab": ("pfet_01v8", 4, 2, 2, "pa", "pg", "vin", "vin"),
    "xmpca": ("pfet_01v8", 4, 2, 2, "a2", "x2", "pa", "vin"),
    "xma2": ("nfet_01v8", 2, 2, 2, "a2", "a2", "r", "vss"),  # fingers xma2_1 and xma2_2
    "xmncb": ("nfet_01v8_lvt", 20, 1, 2, "vin", "a2", "db", "vss"),
    "xmb2": ("nfet_01v8", 37, 2, 37, "db", "a2", "x2", "vss"),  # fingers xmb2_1 to xmb2_37
    "xmska": ("nfet_01v8", 10, 1, 1, "x2", "ng", "vss", "vss"),
    "xmskb": ("nfet_01v8", 10, 1, 1, "x2", "ng", "vss", "vss"),
    "xmpva": ("pfet_01v8", 4, 2, 2, "pv", "pg", "vin", "vin"),
    "xmpvb": ("pfet_01v8", 4, 2, 2, "pv", "pg", "vin", "vin"),
    "xmpvc": ("pfet_01v8", 4, 2, 2, "pv", "pg", "vin", "vin"),
    "xmpcv": ("pfet_01v8", 6, 2, 3, "raw", "x2", "pv", "vin"),
    "xmc": ("nfet_01v8", 10, 1, 1, "raw", "raw", "x2", "vss"),
    "xmib": ("nfet_01v8", 12, 1, 1, "ibn", "ng", "vss", "vss"),
    "xmsua": ("pfet_01v8", 0.42, 20, 1, "s1", "raw", "vin", "vin"),
    "xmsub": ("pfet_01v8", 0.42, 20, 1, "s2", "raw", "s1", "vin"),
    "xmsuc": ("pfet_01v8", 0.42, 20, 1, "s3", "raw", "s2", "vin"),
    "xmsud": ("pfet_01v8", 0.42, 20, 1, "s", "raw", "s3", "vin"),
    "xmsd": ("nfet_01v8", 10, 1, 1, "s", "ng", "vss", "vss"),
    "xms1": ("nfet_01v8", 1, 1, 1, "pg", KICK, "ng", "vss"),
    "xms2": ("nfet_01v8", 1, 1, 1, "pg", KICK, "a2", "vss"),
    "xmsx": ("nfet_01v8", 1, 1, 1, "x2", "s", "vss", "vss"),
}

# Resistors (res_high_po, bulk vss): width, length, straight segments, first node, second node
RES = {
    "xr": (1.41, 170, 2, "r", "vss"),
    "xr1a": (0.35, 150, 1, "raw", "u1"),
    "xr1b": (0.35, 150, 1, "u1", "u2"),
    "xr1c": (0.35, 150, 1, "u2", "vref"),
    "xr2a": (0.35, 150, 1, "vref", "t1"),
    "xr2b": (0.35, 150, 1, "t1", "t2"),
    "xr2c": (0.35, 150, 1, "t2", "vret"),
    "xr2d": (0.35, 150, 1, "vret", "t4"),
    "xr2e": (0.35, 150, 1, "t4", "t5"),
    "xr2f": (0.35, 150, 1, "t5", "t6"),
    "xr2g": (0.35, 150, 1, "t6", "t7"),
    "xr2h": (0.35, 150, 1, "t7", "t8"),
    "xr2i": (0.35, 150, 1, "t8", "t9"),
    "xr2j": (0.35, 150, 1, "t9", "t10"),
    "xr2k": (0.35, 150, 1, "t10", "t11"),
    "xr2l": (0.35, 150, 1, "t11", "vss"),
}

# Dummies: model, finger width, length, with every terminal on the rail of their ring
DUMMY = {
    "dn10": ("nfet_01v8", 10, 1),
    "dn1": ("nfet_01v8", 1, 2),
    "dp2": ("pfet_01v8", 2, 2),
}
DUMMY_STRIP = (0.35, 150)

# Resistor strips from left to right. The upper units sit at 3, 7 and 11 of the 15.
DIVIDER = ["dummy", "xr2i", "xr2h", "xr2g", "xr1a", "xr2f", "xr2e", "xr2d", "xr1b",
           "xr2c", "xr2b", "xr2a", "xr1c", "xr2j", "xr2k", "xr2l", "dummy", "xr"]

# Transistor blocks from bottom to top, each in its own ring. A row holds strips of
# diffusion, and a strip lists (device, fingers) whose neighbours share a column.
BLOCKS = [
    ("pair", "p", [
        [[("dn1", 1)], [("xmb2", 18)], [("xma2", 1)], [("xmb2", 1)], [("xma2", 1)], [("xmb2", 18)], [("dn1", 1)]],
    ]),
    ("core", "p", [
        [[("dn10", 1)]] * 5,
        [[("dn10", 1)], [("xmn2a", 1)], [("xmn2b", 1)], [("xmn2c", 1)], [("dn10", 1)]],
        [[("dn10", 1)], [("xmn2d", 1)], [("xmn1", 1)], [("xmn2e", 1)], [("dn10", 1)]],
        [[("dn10", 1)], [("xmn2f", 1)], [("xmn2g", 1)], [("xmn2h", 1)], [("dn10", 1)]],
        [[("dn10", 1)]] * 5,
    ]),
    ("sinks", "p", [
        [[("xmnc2", 2)], [("xmncb", 2)], [("xmska", 1)], [("xmskb", 1)], [("xmc", 1)], [("xmib", 1)],
         [("xmsd", 1)], [("xms1", 1)], [("xms2", 1)], [("xmsx", 1)]],
    ]),
    ("startup", "n", [
        [[("xmsua", 1), ("xmsub", 1), ("xmsuc", 1), ("xmsud", 1)]],
    ]),
    ("mirror", "n", [
        [[("dp2", 1)], [("xmpc2", 2)], [("xmpc1", 2)],
         [("xmp2a", 2), ("xmp1a", 2), ("xmpaa", 2), ("xmpva", 2), ("xmpvb", 2), ("xmpvc", 2),
          ("xmpab", 2), ("xmp1b", 2), ("xmp2b", 2)],
         [("xmpca", 2)], [("xmpcv", 3)], [("dp2", 1)]],
    ]),
]

PORTS = ["vin", "vss", "vref", "vret", "ibn"]
PROBED = ["ng", "pg", "r", "a2", "x2", "raw", "s"]

# Track order in every channel
ORDER = ["vss", "vin", "ng", "pg", "x2", "a2", "r", "raw", "s", "d2", "db", "ibn", "vref", "vret"]

RAIL = {"p": "vss", "n": "vin"}
STRIP_GAP = 0.4
RING_MARGIN = 0.6
RES_GAP = 0.4
SPINE_PITCH = 0.8
CORRIDOR_SPINES = 12


def strip_columns(strip, rail):
    """Model, finger width, length, gate net and the net of every column of one strip"""
    return columns_of(strip, rail, MOS, DUMMY)


def check_fingers():
    drawn = {}
    for _, _, rows in BLOCKS:
        for row in rows:
            for strip in row:
                for name, count in strip:
                    if name not in DUMMY:
                        drawn[name] = drawn.get(name, 0) + count
    for name, entry in MOS.items():
        if drawn.get(name) != entry[3]:
            raise ValueError(f"{name} is drawn with {drawn.get(name, 0)} fingers, the table has {entry[3]}")


def diffusion_nets():
    """Nets met by one column alone, which the diffusion joins and no metal needs to reach"""
    count = {}
    for _, kind, rows in BLOCKS:
        for row in rows:
            for strip in row:
                _, _, _, gate, columns = strip_columns(strip, RAIL[kind])
                for net in columns + [gate]:
                    count[net] = count.get(net, 0) + 1
    for _, _, _, _, a, b in ((name, *RES[name]) for name in RES):
        for net in (a, b):
            count[net] = count.get(net, 0) + 1
    return {net for net, n in count.items() if n == 1 and net not in PORTS + PROBED}


def order(nets):
    return track_order(nets, ORDER)


def draw_block(canvas, x, y, kind, rows, skip):
    """Draw rows in a guard ring whose inner corner is (x, y); return the channels and the top."""
    channels, _ = ring_block(canvas, x, y, kind, RAIL[kind], rows, skip, strip_columns, ORDER, STRIP_GAP, RING_MARGIN)
    return channels, channels[-1].top


def resistor_segments():
    segments = []
    for name in DIVIDER:
        if name == "dummy":
            segments.append(("dummy", *DUMMY_STRIP, "vss", "vss"))
            continue
        w, l, count, a, b = RES[name]
        nodes = [a] + [f"{name}_{k}" for k in range(1, count)] + [b]
        segments += [(name, w, l / count, nodes[k], nodes[k + 1]) for k in range(count)]
    return segments


def draw_resistors(canvas, x, y, outer):
    """Draw the divider and xr from (x, y), join neighbours in met1; return the two channels, right edge and top."""
    return string_channels(canvas, x, y, resistor_segments(), outer, RES_GAP, ORDER)


def draw(layout):
    """Create the cell ref in layout and return it."""
    check_fingers()
    canvas = Canvas(layout, "ref")

    # Resistors on the left, then a corridor of spines, then the transistor blocks upwards
    mos_nets = {net for entry in MOS.values() for net in entry[4:]}
    channels, res_right, _ = draw_resistors(canvas, 0, 0, mos_nets | set(PORTS))
    corridor = res_right + 1.5
    block_x = corridor + CORRIDOR_SPINES * SPINE_PITCH + 1.0
    skip = diffusion_nets()
    y = 0.0
    for _, kind, rows in BLOCKS:
        block_channels, top = draw_block(canvas, block_x, y, kind, rows, skip)
        channels += block_channels
        y = top + 1.5

    # Join every net that reaches more than one channel with a met3 spine
    needed = order(shared_nets(channels))
    if len(needed) > CORRIDOR_SPINES:
        raise ValueError(f"the corridor holds {CORRIDOR_SPINES} spines, and {len(needed)} nets need one")
    spines = corridor_spines(canvas, channels, needed, corridor, SPINE_PITCH)

    # Label ports and probed nets on their tracks
    label_nets(canvas, PORTS + PROBED, spines, channels)

    return to_origin(canvas.cell)


if __name__ == "__main__":
    write_leaf(draw, os.path.join(ROOT, "build", "layout"))
