"""Power-on detector layout"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (DROP, SD, SD_INNER, Canvas, Mos, centred_ring_right, columns_of, corridor_spines,  # noqa: E402
                     gather_channel, label_nets, mim_strip_bank, ring_block, shared_nets, snap,
                     strap_mims, string_channels, table_segments, tap_ring, to_origin, track_order,
                     write_leaf)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Transistors: model, total width, length, fingers, drain, gate, source, bulk
MOS = {
    # supply detector
    "xmpd": ("pfet_01v8", 0.42, 20, 1, "det", "vss", "vin", "vin"),
    **{f"xmnd{k}": ("nfet_01v8", 0.5, 20, 1, "det" if k == 1 else f"nd{k - 1}", "vin", f"nd{k}", "vss")
       for k in range(1, 15)},
    "xmnd15": ("nfet_01v8", 0.5, 10, 1, "nd14", "vin", "vss", "vss"),
    "xmhs": ("nfet_01v8", 0.5, 1, 1, "nd13", "pokb", "vss", "vss"),

    # output pok
    "xmia": ("nfet_01v8", 0.5, 0.5, 1, "pokb", "det", "vss", "vss"),
    "xmib": ("pfet_01v8_lvt", 0.5, 1, 1, "pokb", "det", "vin", "vin"),
    "xmoa": ("nfet_01v8", 2, 0.15, 1, "pok", "pokb", "vss", "vss"),
    "xmob": ("pfet_01v8", 2, 0.15, 1, "pok", "pokb", "vin", "vin"),

    # read timer and done latch
    "xmts": ("pfet_01v8", 1, 0.15, 1, "tr", "pokb", "vin", "vin"),
    "xmtr": ("nfet_01v8", 2, 0.15, 1, "tc", "pokb", "vss", "vss"),
    "xmta": ("nfet_01v8", 0.5, 0.5, 1, "tcb", "tc", "vss", "vss"),
    "xmtb": ("pfet_01v8", 1, 0.15, 1, "tcb", "tc", "vin", "vin"),
    "xmtl": ("pfet_01v8", 0.42, 2, 1, "tc", "tcb", "vin", "vin"),

    # output rd
    "xmra1": ("nfet_01v8", 1, 0.15, 1, "rdb", "pok", "ra", "vss"),
    "xmra2": ("nfet_01v8", 1, 0.15, 1, "ra", "tcb", "vss", "vss"),
    "xmrb1": ("pfet_01v8", 1, 0.15, 1, "rdb", "pok", "vin", "vin"),
    "xmrb2": ("pfet_01v8", 1, 0.15, 1, "rdb", "tcb", "vin", "vin"),
    "xmrc": ("nfet_01v8", 2, 0.15, 1, "rd", "rdb", "vss", "vss"),
    "xmrd": ("pfet_01v8", 4, 0.15, 1, "rd", "rdb", "vin", "vin"),

    # output rdone
    "xmda": ("nfet_01v8", 0.5, 0.15, 1, "rdone", "rd", "vss", "vss"),
    "xmdb": ("nfet_01v8", 0.5, 0.15, 1, "rdone", "tcb", "vss", "vss"),
    "xmdc": ("pfet_01v8", 2, 0.15, 1, "rdone", "rd", "dm", "vin"),
    "xmdd": ("pfet_01v8", 2, 0.15, 1, "dm", "tcb", "vin", "vin"),
}

# Detector stack from the top of the column down, each unit one row, and the switch beside nd13
STACK = [f"xmnd{k}" for k in range(1, 16)]
SHORT = "xmhs"

# Resistors (res_high_po, bulk vss): width, length, first node, second node
RES = {f"xrt{k}": (0.35, 150, "tr" if k == 1 else f"t{k - 1}", "tc" if k == 5 else f"t{k}") for k in range(1, 6)}
DUMMY_STRIP = (0.35, 150)

# Resistor strips from left to right
DIVIDER = ["dummy"] + [f"xrt{k}" for k in range(1, 6)] + ["dummy"]

# MIM units from the schematic: width, length, top plate, bottom plate. Each unit is its own bank,
# and the banks stack upwards from the bottom of the cell. The pokb and det units sit near the
# channels of the stack, so their spines stay short.
MIM = {
    "xctb": (5, 5, "tcb", "vin"),
    "xcrb": (5, 5, "rdb", "vin"),
    "xcpb": (5, 5, "pokb", "vin"),
    "xcd": (10, 10, "det", "vss"),
    "xct": (30, 30, "tc", "vss"),
}

# Blocks in their own rings: name, ring kind, ring net, rows. A row holds strips of diffusion, and a
# strip lists (device, fingers) whose neighbours share a column. The pok inverters and the timer
# switches sit over the stack, so det and pokb stay in its column.
OVER_STACK = [
    ("inverters", "p", "vss", [
        [[("xmia", 1)], [("xmoa", 1)], [("xmtr", 1)]],
    ]),
    ("detector", "n", "vin", [
        [[("xmpd", 1)], [("xmib", 1)], [("xmob", 1)], [("xmts", 1)]],
    ]),
]

# The latch and the output gates in a row beside the stack, from bottom to top
LOGIC = [
    ("logic_n", "p", "vss", [
        [[("xmta", 1)], [("xmra1", 1)], [("xmra2", 1)], [("xmrc", 1)], [("xmda", 1)], [("xmdb", 1)]],
    ]),
    ("logic_p", "n", "vin", [
        [[("xmtb", 1)], [("xmtl", 1)], [("xmrb1", 1)], [("xmrb2", 1)], [("xmrd", 1)], [("xmdd", 1)],
         [("xmdc", 1)]],
    ]),
]

PORTS = ["vin", "vss", "pok", "rd", "rdone"]
PROBED = ["det", "pokb", "tc", "tcb"]

# Track and spine order. Supplies separate det from pokb and pokb from pok, whose coupling would
# slow the inverters on a brown-out at ss_cold.
ORDER = ["det", "vss", "pokb", "vin", "pok", "tc", "rd", "tcb", "rdone", "rdb", "tr"]

STRIP_GAP = 0.4
RING_MARGIN = 0.6
BLOCK_GAP = 1.5
STACK_PITCH = 1.5
STACK_TRACK_PITCH = 0.9
SHORT_GAP = 0.8
STACK_TIE = 5.0
RES_GAP = 0.4
RES_MARGIN = 1.5
SPINE_PITCH = 0.9
CORRIDOR_GAP = 1.0
CORRIDOR_SPINES = 12
MIM_GAP = 2.0


def strip_columns(strip, rail):
    """Model, finger width, length, gate net and the net of every column of one strip"""
    return columns_of(strip, rail, MOS, None)


def stack_nodes():
    """The nodes of the stack from the top: det, the inner nodes, vss"""
    nodes = [MOS[STACK[0]][4]]
    for name in STACK:
        _, _, _, _, drain, _, source, _ = MOS[name]
        if nodes[-1] not in (drain, source):
            raise ValueError(f"{name} does not continue the stack")
        nodes.append(source if nodes[-1] == drain else drain)
    return nodes


def check_tables():
    # Stack units share a width, a gate and the substrate
    widths = {MOS[name][1] for name in STACK}
    gates = {MOS[name][5] for name in STACK}
    if len(widths) != 1 or len(gates) != 1 or any(MOS[name][3] != 1 for name in STACK):
        raise ValueError("the stack units must be single fingers of one width on one gate")
    nodes = stack_nodes()
    if nodes[-1] != "vss":
        raise ValueError(f"the stack ends on {nodes[-1]}, not vss")

    # The switch shorts a stack node that the rows join on their left
    node = MOS[SHORT][4]
    if node not in nodes[1:-1] or (nodes.index(node) - 1) % 2:
        raise ValueError(f"{SHORT} must short a node joined on the left of the stack")

    # Every other transistor is drawn once, in a ring of its bulk
    drawn = {name: 1 for name in STACK + [SHORT]}
    for _, _, rail, rows in OVER_STACK + LOGIC:
        for row in rows:
            for strip in row:
                for name, count in strip:
                    drawn[name] = drawn.get(name, 0) + count
                    if MOS[name][7] != rail:
                        raise ValueError(f"{name} has its bulk on {MOS[name][7]}, but sits in the {rail} ring")
    for name, entry in MOS.items():
        if drawn.get(name) != entry[3]:
            raise ValueError(f"{name} is drawn with {drawn.get(name, 0)} fingers, the table has {entry[3]}")


def diffusion_nets():
    """Nets met by one column alone, which the diffusion joins and no metal needs to reach"""
    count = {}
    for _, _, rail, rows in OVER_STACK + LOGIC:
        for row in rows:
            for strip in row:
                _, _, _, gate, columns = strip_columns(strip, rail)
                for net in columns + [gate]:
                    count[net] = count.get(net, 0) + 1
    for _, _, a, b in RES.values():
        for net in (a, b):
            count[net] = count.get(net, 0) + 1
    for _, _, top, bottom in MIM.values():
        for net in (top, bottom):
            count[net] = count.get(net, 0) + 2
    return {net for net, n in count.items() if n == 1 and net not in PORTS + PROBED}


def order(nets):
    return track_order(nets, ORDER)


def block_width(rows, rail):
    """Width of a block's ring as draw_block draws it"""
    widest = 0.0
    for row in rows:
        edge = RING_MARGIN - STRIP_GAP
        for strip in row:
            _, _, l, _, columns = strip_columns(strip, rail)
            fingers = len(columns) - 1
            edge += STRIP_GAP + 2 * SD + fingers * l + (fingers - 1) * SD_INNER + 0.45 + 0.165
        widest = max(widest, edge)
    return centred_ring_right(0.0, widest + 0.4)


def channel_for(canvas, y, drops, extra=(), pitch=0.5):
    return gather_channel(canvas, y, drops, ORDER, extra, pitch)


def ring_tie(canvas, x, y_from, ring_y):
    """Run a column down to its ring and contact the ring there."""
    canvas.vwire("met1", x, ring_y - 0.16, y_from, DROP)
    canvas.mcon(x, ring_y, pad=False)


def draw_block(canvas, x, y, kind, rail, rows, skip):
    """Draw rows in a guard ring whose inner corner is (x, y); return the channels, right edge and top."""
    channels, ring = ring_block(canvas, x, y, kind, rail, rows, skip, strip_columns, ORDER, STRIP_GAP, RING_MARGIN,
                                centred_ring_right)
    return channels, ring[2], channels[-1].top


def draw_stack(canvas, x, y):
    """Draw the stack and its switch in a VSS ring whose inner corner is (x, y); return the channel, right edge and top."""
    nodes = stack_nodes()
    rows = len(STACK)
    left = snap(x + RING_MARGIN)
    width = max(2 * SD + MOS[name][2] for name in STACK)

    # One unit a row, right-aligned with the gate pads on the right
    strips = []
    for k, name in enumerate(STACK):
        _, w, l, _, _, _, _, _ = MOS[name]
        row_y = y + RING_MARGIN + (rows - 1 - k) * STACK_PITCH
        strips.append(Mos(canvas, snap(left + width - 2 * SD - l), row_y, "n", w, l))

    # Join each row to the one below at alternate ends
    for k in range(rows - 1):
        upper, lower = strips[k], strips[k + 1]
        side = 0 if k % 2 == 0 else -1
        cx = upper.columns[side]
        if lower.columns[side] != cx:
            raise ValueError(f"{STACK[k]} and {STACK[k + 1]} do not end level")
        canvas.vwire("met1", cx, lower.y, upper.y + upper.w, DROP)

    # Place the switch right of the gate line, level with the row below its node
    row = strips[nodes.index(MOS[SHORT][4])]
    _, w, l, _, _, gate, _, _ = MOS[SHORT]
    short = Mos(canvas, snap(row.gate[0] + SHORT_GAP), row.y, "n", w, l)

    # Bring the node across the stack in met2, clear of the switch's gate bar
    cross = snap(row.y + (row.w + STACK_PITCH) / 2)
    node_x, switch_x = row.columns[0], short.columns[0]
    canvas.via1(node_x, cross)
    canvas.hwire("met2", node_x - 0.16, switch_x + 0.15, cross, 0.3)
    canvas.vwire("met2", switch_x, row.y + 0.1, cross + 0.15, 0.3)
    canvas.via1(switch_x, snap(row.y + w / 2))

    # Close the ring and tie both VSS ends down to it
    top = strips[0].bbox[3] + 0.45
    ring = tap_ring(canvas, x, y, centred_ring_right(x, short.bbox[2] + RING_MARGIN), top, "p")
    ring_tie(canvas, strips[-1].columns[0], strips[-1].y + 0.1, ring[1])
    ring_tie(canvas, short.columns[-1], short.y + 0.1, ring[1])

    # Take det, the gates and the switch gate up to the channel
    drops = [(nodes[0], strips[0].columns[-1], strips[0].y + strips[0].w),
             (MOS[STACK[0]][5], strips[-1].gate[0], strips[-1].gate[1]),
             (gate, *short.gate)]

    # Space the tracks out, because the channel runs the width of the stack
    channel = channel_for(canvas, ring[3] + 0.585, drops, ["vss"], pitch=STACK_TRACK_PITCH)
    tie = snap(left + STACK_TIE)
    canvas.mcon(tie, ring[3], pad=False)
    channel.drop("vss", tie, ring[3])
    return channel, ring[2], channel.top


def resistor_segments():
    return table_segments(DIVIDER, RES, DUMMY_STRIP)


def draw_resistors(canvas, x, y, outer):
    """Draw the timer strips from (x, y), join neighbours in met1; return the two channels."""
    return string_channels(canvas, x, y, resistor_segments(), outer, RES_GAP, ORDER)[0]


def draw_mims(canvas, x, y):
    """Stack the MIM banks upwards from (x, y); return their straps as (net, height, plate, bank)."""
    straps = []
    for w, l, top_net, bottom_net in MIM.values():
        bank, strip = mim_strip_bank(canvas, x, y, w, l)
        straps.append((top_net, strip, "top", bank))
        straps.append((bottom_net, snap(bank[1] + (bank[3] - bank[1]) * 0.3), "bottom", bank))
        y = bank[3] + MIM_GAP
    return straps


def draw(layout):
    """Create the cell por in layout and return it."""
    check_tables()
    canvas = Canvas(layout, "por")
    skip = diffusion_nets()

    # Draw the stack, then the inverters and the detector pfet above it against its right edge
    stack_channel, right, top = draw_stack(canvas, 0.0, 0.0)
    channels = [stack_channel]
    stack_right = right
    for _, kind, rail, rows in OVER_STACK:
        x = snap(max(0.0, right - block_width(rows, rail)))
        block_channels, right, top = draw_block(canvas, x, snap(top + BLOCK_GAP), kind, rail, rows, skip)
        channels += block_channels
        stack_right = max(stack_right, right)

    # Leave a corridor of spines, then draw the logic upwards beside it
    corridor = snap(stack_right + CORRIDOR_GAP)
    logic_x = snap(corridor + CORRIDOR_SPINES * SPINE_PITCH + CORRIDOR_GAP)
    y = 0.0
    logic_right = logic_x
    for _, kind, rail, rows in LOGIC:
        block_channels, right, top = draw_block(canvas, logic_x, y, kind, rail, rows, skip)
        channels += block_channels
        logic_right = max(logic_right, right)
        y = snap(top + BLOCK_GAP)

    # Stack the MIM units over the logic, right of the corridor
    straps = draw_mims(canvas, snap(corridor + CORRIDOR_SPINES * SPINE_PITCH + CORRIDOR_GAP / 2), 0.0)
    strap_nets = {net for net, _, _, _ in straps}

    # Place the timer strips right of the logic
    mos_nets = {net for entry in MOS.values() for net in entry[4:]}
    outer = mos_nets | set(PORTS) | strap_nets
    channels += draw_resistors(canvas, snap(logic_right + RES_MARGIN), 0.0, outer)

    # Join every net that reaches more than one channel, or a MIM strap, with a met3 spine
    needed = order(shared_nets(channels) | strap_nets)
    if len(needed) > CORRIDOR_SPINES:
        raise ValueError(f"the corridor holds {CORRIDOR_SPINES} spines, and {len(needed)} nets need one")
    spines = corridor_spines(canvas, channels, needed, corridor, SPINE_PITCH)

    # Strap the MIM plates to their spines in met4
    strap_mims(canvas, straps, spines)

    # Label ports and probed nets on their tracks
    label_nets(canvas, PORTS + PROBED, spines, channels)

    return to_origin(canvas.cell)


if __name__ == "__main__":
    write_leaf(draw, os.path.join(ROOT, "build", "layout"))
