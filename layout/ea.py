"""Error amplifier layout"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (Canvas, centred_ring_right, columns_of, corridor_spines, label_nets, mim_bank,  # noqa: E402
                     ring_block, shared_nets, snap, strap_mims, string_channels, table_segments,
                     to_origin, track_order, write_leaf)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Transistors: model, total width, length, fingers, drain, gate, source, bulk
MOS = {
    # retention select and reference switches
    "xmri1": ("pfet_01v8", 1, 0.15, 1, "retb", "reti", "vin", "vin"),
    "xmri2": ("nfet_01v8", 0.5, 0.15, 1, "retb", "reti", "vss", "vss"),
    "xmswn": ("nfet_01v8_lvt", 1, 0.5, 1, "vr", "retb", "inn", "vss"),
    "xmswr": ("nfet_01v8_lvt", 1, 0.5, 1, "vr", "reti", "inr", "vss"),

    # fixed bias
    "xmpb": ("pfet_01v8", 4, 2, 4, "ibn", "ibn", "vin", "vin"),
    "xmpf": ("pfet_01v8", 2, 4, 1, "nfix", "ibn", "vin", "vin"),
    "xmpfn": ("pfet_01v8", 3, 2, 3, "nfn", "ibn", "vin", "vin"),
    "xmpfs": ("pfet_01v8", 2, 0.5, 1, "nfix", "reti", "nfn", "vin"),
    "xmnf": ("nfet_01v8", 2, 2, 1, "nfix", "nfix", "vss", "vss"),

    # adaptive bias
    "xmns": ("nfet_01v8", 6, 1, 1, "isns", "isns", "vss", "vss"),
    "xmna": ("nfet_01v8", 78, 1, 13, "adp", "isns", "vss", "vss"),
    "xmnc": ("nfet_01v8", 58, 2, 8, "pa", "nfix", "adp", "vss"),
    "xmpa": ("pfet_01v8", 20, 1, 4, "pa", "pa", "vin", "vin"),
    "xmpa2": ("pfet_01v8", 20, 1, 4, "nsum", "pa", "vin", "vin"),
    "xmpf2": ("pfet_01v8", 4, 2, 4, "nfs", "ibn", "vin", "vin"),
    "xmpf2s": ("pfet_01v8", 2, 0.5, 1, "nsum", "reti", "nfs", "vin"),
    "xmpft": ("pfet_01v8", 0.42, 2, 1, "nsum", "ibn", "vin", "vin"),
    "xmnsum": ("nfet_01v8", 20, 2, 4, "nsum", "nsum", "vss", "vss"),

    # tail and cascode bias
    "xmnt": ("nfet_01v8", 20, 2, 4, "ptail", "nsum", "vss", "vss"),
    "xmpt": ("pfet_01v8", 40, 1, 4, "ptail", "ptail", "vin", "vin"),
    "xmpnc": ("pfet_01v8", 40, 1, 4, "ncas", "ptail", "vin", "vin"),
    "xmncb1": ("nfet_01v8", 20, 0.5, 4, "ncas", "ncas", "ncm", "vss"),
    "xmncb2": ("nfet_01v8", 5, 2, 1, "ncm", "ncas", "vss", "vss"),
    "xmnpc": ("nfet_01v8", 10, 2, 2, "pcas", "nsum", "vss", "vss"),
    "xmppb1": ("pfet_01v8", 20, 0.5, 4, "pcas", "pcas", "pcm", "vin"),
    "xmppb2": ("pfet_01v8", 5, 1, 1, "pcm", "pcas", "vin", "vin"),

    # input pair and folded cascode
    "xmtail": ("pfet_01v8", 40, 1, 4, "tail", "ptail", "vin", "vin"),
    "xmi1": ("pfet_01v8_lvt", 20, 1, 4, "nf1", "inp", "tail", "tail"),
    "xmi2": ("pfet_01v8_lvt", 20, 1, 4, "nf2", "vr", "tail", "tail"),
    "xmsk1": ("nfet_01v8", 20, 2, 4, "nf1", "nsum", "vss", "vss"),
    "xmsk2": ("nfet_01v8", 20, 2, 4, "nf2", "nsum", "vss", "vss"),
    "xmcn1": ("nfet_01v8", 20, 0.5, 4, "o1", "ncas", "nf1", "vss"),
    "xmcn2": ("nfet_01v8", 20, 0.5, 4, "out", "ncas", "nf2", "vss"),
    "xmt1": ("pfet_01v8", 20, 1, 4, "pt1", "o1", "vin", "vin"),
    "xmt2": ("pfet_01v8", 20, 1, 4, "pt2", "o1", "vin", "vin"),
    "xmc1": ("pfet_01v8", 20, 0.5, 4, "o1", "pcas", "pt1", "vin"),
    "xmc2": ("pfet_01v8", 20, 0.5, 4, "out", "pcas", "pt2", "vin"),

    # start-up detector and pull-down
    "xmsut": ("pfet_01v8", 2, 2, 2, "sus", "ibn", "vin", "vin"),
    "xmsus": ("pfet_01v8", 2, 0.5, 1, "sut", "reti", "sus", "vin"),
    "xmsa": ("pfet_01v8_lvt", 1, 1, 1, "sud", "inp", "sut", "sut"),
    "xmsb": ("pfet_01v8_lvt", 8, 1, 8, "vss", "vr", "sut", "sut"),
    "xmsk": ("nfet_01v8", 0.42, 2, 1, "sud", "nfix", "vss", "vss"),
    "xmsc": ("nfet_01v8", 0.42, 1, 1, "sud", "vout", "vss", "vss"),
    "xmsh": ("nfet_01v8", 0.42, 2.5, 1, "sud", "isns", "vss", "vss"),
    "xmsu": ("nfet_01v8", 4, 0.5, 1, "out", "sud", "vss", "vss"),

    # fast pull-down
    "xmfp": ("nfet_01v8", 10, 0.15, 1, "out", "nfix", "fps", "vss"),
    "xmfs": ("nfet_01v8", 4, 8, 1, "fps", "nfix", "vss", "vss"),
    "xmfx": ("nfet_01v8", 4, 8, 1, "nf1", "nfix", "vss", "vss"),

    # gate hold
    "xmbh": ("pfet_01v8", 4, 2, 4, "bhs", "ibn", "vin", "vin"),
    "xmbhs": ("pfet_01v8", 2, 0.5, 1, "bhi", "reti", "bhs", "vin"),
    "xmbl1": ("nfet_01v8", 0.42, 8, 1, "bhi", "bhi", "bhm", "vss"),
    "xmbl2": ("nfet_01v8", 0.42, 8, 1, "bhm", "bhi", "vss", "vss"),
    "xmpu": ("pfet_01v8", 0.42, 4, 1, "out", "bhi", "pus", "vin"),
    "xmpus": ("pfet_01v8", 1, 0.15, 1, "pus", "reti", "vin", "vin"),

    # limit threshold buffer
    "xmot": ("nfet_01v8", 0.42, 3, 1, "ot", "nfix", "vss", "vss"),
    "xmo1": ("nfet_01v8_lvt", 4, 2, 1, "om", "inn", "ot", "vss"),
    "xmo2": ("nfet_01v8_lvt", 4, 2, 1, "lg", "rf", "ot", "vss"),
    "xmom1": ("pfet_01v8", 1, 2, 1, "om", "om", "vin", "vin"),
    "xmom2": ("pfet_01v8", 1, 2, 1, "lg", "om", "vin", "vin"),
    "xmlf": ("nfet_01v8_lvt", 2, 1, 1, "thp", "lg", "rf", "vss"),
    "xmtd": ("pfet_01v8_lvt", 1, 4, 1, "thp", "thp", "vin", "vin"),

    # current limiter
    "xmlt": ("pfet_01v8_lvt", 20, 4, 20, "lx", "thp", "vin", "vin"),
    "xmlc": ("nfet_01v8", 2, 5.2, 1, "lx", "isns", "vss", "vss"),
    "xmld": ("pfet_01v8", 0.42, 1, 1, "lx", "lx", "vin", "vin"),
    "xmlp": ("pfet_01v8", 10, 0.5, 1, "out", "lx", "vin", "vin"),
}

# Resistors (res_high_po, bulk vss): width, length, first node, second node
RES = {f"xrl{k}": (0.35, 150, "rf" if k == 1 else f"rl{k - 1}", "vss" if k == 12 else f"rl{k}") for k in range(1, 13)}

# Dummies: model, finger width, length, with every terminal on the rail of their ring
DUMMY = {
    "dsink": ("nfet_01v8", 5, 2),
    "dncas": ("nfet_01v8", 5, 0.5),
    "dmirror": ("pfet_01v8", 5, 1),
    "dpcas": ("pfet_01v8", 5, 0.5),
    "dpair": ("pfet_01v8_lvt", 5, 1),
    "ddetect": ("pfet_01v8_lvt", 1, 1),
    "dlimit": ("pfet_01v8_lvt", 1, 4),
}
DUMMY_STRIP = (0.35, 150)

# Resistor strips from left to right
DIVIDER = ["dummy"] + [f"xrl{k}" for k in range(1, 13)] + ["dummy"]

# MIM banks: unit width, length, columns, rows, top plate, bottom plate, units from the schematic
MIM = [
    ("miller", 39, 39, 2, 2, "out", "vout", ["xcc1", "xcc2", "xcc3", "xcc4"]),
    ("pulldown", 32, 32, 1, 2, "vout", "fps", ["xcf1", "xcf2"]),
    ("buffer", 7, 7, 1, 1, "lg", "vss", ["xcl"]),
]

# Transistor blocks from bottom to top, each in its own ring: name, ring kind, ring net, rows.
# Two rows at most keep every diffusion within 15 um of the ring (LU.2, LU.3).
# A row holds strips of diffusion, and a strip lists (device, fingers) whose neighbours share a column.
BLOCKS = [
    ("sinks", "p", "vss", [
        [[("dsink", 1)], [("xmsk1", 2), ("xmsk2", 4), ("xmsk1", 2)], [("xmnsum", 4), ("xmnt", 4), ("xmnpc", 2)],
         [("xmncb2", 1)], [("dsink", 1)]],
        [[("dncas", 1)], [("xmcn1", 2)], [("xmcn2", 2)], [("xmcn2", 2)], [("xmcn1", 2)], [("xmncb1", 4)],
         [("dncas", 1)], [("xmsu", 1)]],
    ]),
    ("sense", "p", "vss", [
        [[("xmns", 1)], [("xmna", 13)], [("xmnc", 8)], [("xmlc", 1)], [("xmsh", 1)]],
    ]),
    ("nbias", "p", "vss", [
        [[("xmnf", 1)], [("xmfp", 1)], [("xmfs", 1)], [("xmfx", 1)], [("xmot", 1)], [("xmsk", 1)]],
        [[("xmri2", 1)], [("xmswn", 1)], [("xmswr", 1)], [("xmsc", 1)], [("xmbl2", 1), ("xmbl1", 1)],
         [("xmo1", 1)], [("xmo2", 1)], [("xmlf", 1)]],
    ]),
    ("pair", "n", "tail", [
        [[("dpair", 1)], [("xmi1", 1)], [("xmi2", 1)], [("xmi2", 1)], [("xmi1", 1)], [("dpair", 1)]],
        [[("dpair", 1)], [("xmi2", 1)], [("xmi1", 1)], [("xmi1", 1)], [("xmi2", 1)], [("dpair", 1)]],
    ]),
    ("detector", "n", "sut", [
        [[("ddetect", 1)], [("xmsb", 4)], [("xmsa", 1)], [("xmsb", 4)], [("ddetect", 1)]],
    ]),
    ("mirror", "n", "vin", [
        [[("xmpt", 4), ("xmpnc", 4), ("xmtail", 4)], [("xmpa", 2), ("xmpa2", 4), ("xmpa", 2)],
         [("dmirror", 1)], [("xmt1", 2), ("xmt2", 4), ("xmt1", 2)], [("dmirror", 1)], [("xmppb2", 1)]],
        [[("dpcas", 1)], [("xmc1", 2)], [("xmc2", 2)], [("xmc2", 2)], [("xmc1", 2)], [("dpcas", 1)],
         [("xmppb1", 4)], [("xmlp", 1)]],
    ]),
    ("pbias", "n", "vin", [
        [[("xmpb", 4), ("xmpf2", 4), ("xmbh", 4), ("xmsut", 2)], [("xmpfn", 3)], [("xmpf", 1)],
         [("xmom1", 1)], [("xmom2", 1)], [("xmld", 1)]],
        [[("xmpfs", 1)], [("xmpf2s", 1)], [("xmsus", 1)], [("xmbhs", 1)], [("xmri1", 1)], [("xmpus", 1)],
         [("xmpu", 1)], [("xmpft", 1)]],
    ]),
]

# Blocks drawn over the resistor string's top channel, whose tracks cross the stack.
# The threshold diode ends a strip of its own mirror's units, near the middle of the block.
TOP_BLOCKS = [
    ("limit", "n", "vin", [
        [[("dlimit", 1)], [("xmlt", 4), ("xmtd", 1)], [("xmlt", 6)], [("dlimit", 1)]],
        [[("dlimit", 1)], [("xmlt", 10)], [("dlimit", 1)]],
    ]),
]

PORTS = ["vin", "vss", "inp", "inn", "inr", "out", "vout", "ibn", "isns", "reti"]
PROBED = ["sud", "fps", "nsum", "tail", "nfix", "lx", "rf"]

# Track order in every channel
ORDER = ["vss", "vin", "tail", "sut", "out", "vout", "nsum", "nfix", "ibn", "reti", "isns", "ncas", "pcas", "ptail"]

STRIP_GAP = 0.4
RING_MARGIN = 0.6
BLOCK_GAP = 1.5
RES_GAP = 0.4
RES_MARGIN = 1.5
SPINE_PITCH = 0.7
CORRIDOR_GAP = 1.0
MIM_X = 2.5
MIM_GAP = 2.0


def strip_columns(strip, rail):
    """Model, finger width, length, gate net and the net of every column of one strip"""
    return columns_of(strip, rail, MOS, DUMMY)


def check_tables():
    drawn = {}
    for _, _, rail, rows in BLOCKS + TOP_BLOCKS:
        for row in rows:
            for strip in row:
                for name, count in strip:
                    if name in DUMMY:
                        continue
                    drawn[name] = drawn.get(name, 0) + count
                    if MOS[name][7] != rail:
                        raise ValueError(f"{name} has its bulk on {MOS[name][7]}, but sits in the {rail} ring")
    for name, entry in MOS.items():
        if drawn.get(name) != entry[3]:
            raise ValueError(f"{name} is drawn with {drawn.get(name, 0)} fingers, the table has {entry[3]}")


def diffusion_nets():
    """Nets met by one column alone, which the diffusion joins and no metal needs to reach"""
    count = {}
    for _, _, rail, rows in BLOCKS + TOP_BLOCKS:
        for row in rows:
            for strip in row:
                _, _, _, gate, columns = strip_columns(strip, rail)
                for net in columns + [gate]:
                    count[net] = count.get(net, 0) + 1
    for _, _, a, b in RES.values():
        for net in (a, b):
            count[net] = count.get(net, 0) + 1
    for bank in MIM:
        for net in bank[5:7]:
            count[net] = count.get(net, 0) + 2
    return {net for net, n in count.items() if n == 1 and net not in PORTS + PROBED}


def order(nets):
    return track_order(nets, ORDER)


def draw_block(canvas, x, y, kind, rail, rows, skip):
    """Draw rows in a guard ring whose inner corner is (x, y); return the channels and the top."""
    channels, _ = ring_block(canvas, x, y, kind, rail, rows, skip, strip_columns, ORDER, STRIP_GAP, RING_MARGIN,
                             centred_ring_right)
    return channels, channels[-1].top


def stack_blocks(canvas, blocks, y, skip):
    """Draw blocks upwards from y; return their channels and the height for the next one."""
    channels = []
    for _, kind, rail, rows in blocks:
        block_channels, top = draw_block(canvas, 0.0, y, kind, rail, rows, skip)
        channels += block_channels
        y = top + BLOCK_GAP
    return channels, y


def resistor_segments():
    return table_segments(DIVIDER, RES, DUMMY_STRIP)


def draw_resistors(canvas, x, y, outer):
    """Draw the string from (x, y), join neighbours in met1; return the two channels."""
    return string_channels(canvas, x, y, resistor_segments(), outer, RES_GAP, ORDER)[0]


def draw_mims(canvas, x, y):
    """Stack the MIM banks upwards from (x, y); return their straps as (net, height, plate, bank)."""
    straps = []
    for _, w, l, columns, rows, top_net, bottom_net, units in MIM:
        if len(units) != columns * rows:
            raise ValueError(f"a {columns} by {rows} bank cannot hold {', '.join(units)}")
        _, bank = mim_bank(canvas, x, y, w, l, columns, rows)
        height = bank[3] - bank[1]
        straps.append((top_net, snap(bank[1] + height * 0.7), "top", bank))
        straps.append((bottom_net, snap(bank[1] + height * 0.3), "bottom", bank))
        y = bank[3] + MIM_GAP
    return straps


def draw(layout):
    """Create the cell ea in layout and return it."""
    check_tables()
    canvas = Canvas(layout, "ea")

    # Draw the transistor blocks upwards from the origin
    skip = diffusion_nets()
    channels, y = stack_blocks(canvas, BLOCKS, 0.0, skip)
    blocks_right = canvas.cell.dbbox().right

    # Stack the MIM banks over the blocks, where only met1 and met2 run
    straps = draw_mims(canvas, MIM_X, 0.0)
    strap_nets = {net for net, _, _, _ in straps}

    # Place the resistors right of the blocks, under the Miller bank
    res_nets = {net for _, _, _, a, b in resistor_segments() for net in (a, b)}
    mos_nets = {net for entry in MOS.values() for net in entry[4:]}
    outer = mos_nets | set(PORTS) | strap_nets
    res_channels = draw_resistors(canvas, snap(blocks_right + RES_MARGIN), 0.0, outer)
    channels += res_channels

    # Stack the remaining blocks above the resistors' top channel
    channels += stack_blocks(canvas, TOP_BLOCKS, max(y, res_channels[-1].top + BLOCK_GAP), skip)[0]

    # Find the nets that need a spine in the corridor left of the blocks
    needed = order(shared_nets(channels) | (res_nets & outer) | strap_nets)
    corridor = -CORRIDOR_GAP - len(needed) * SPINE_PITCH

    # Join every net that reaches more than one channel, or a MIM strap, with a met3 spine
    spines = corridor_spines(canvas, channels, needed, corridor, SPINE_PITCH)

    # Strap the MIM plates to their spines in met4
    strap_mims(canvas, straps, spines)

    # Label ports and probed nets on their tracks
    label_nets(canvas, PORTS + PROBED, spines, channels)

    return to_origin(canvas.cell)


if __name__ == "__main__":
    write_leaf(draw, os.path.join(ROOT, "build", "layout"))
