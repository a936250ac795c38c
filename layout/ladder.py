"""Trim ladder layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (CONTACT, DROP, SD, Canvas, Channel, Mos, Resistor, resistor_markers, snap,  # noqa: E402
                     tap_ring, write_leaf)

TAPS = 64
UNIT = (5.73, 2.42)
SWITCH_L = 0.15
INVERTER = {"p": 0.84, "n": 0.42}

# Tree levels from the leaf to the root: select bit, switch width
LEVELS = [("half", 3), ("code0", 4), ("code1", 5), ("code2", 6), ("code3", 8), ("code4", 10)]

# Placement in um, with ladder unit 0 at the origin
UNIT_GAP = 0.4
PITCH = UNIT[0] + UNIT_GAP
LADDER_MARGIN = 1.0
RING_GAP = 0.4
LEAF_Y = -4.0
LEAF_OFFSET = 0.6
ROW_GAP = 0.6
STRAP = (0.3, 0.56)
CHANNEL = 1.3
TREE_LEFT = -2.0
TIE_LEVEL = 3
NFET_X = -1.6
WELL = (-5.2, -3.09)
PFET_X = -4.8
LINK_X = (-1.0, 396.0)
ODD_VIA_Y = -0.4


def tap_x(k):
    """x of the line that brings tap k down to its leaf switch"""
    return 0.3 if k == 0 else snap(k * PITCH - UNIT_GAP / 2)


def switch(canvas, x, y, finger):
    """Two fingers sharing the middle drain, sources strapped above, gate pad below."""
    mos = Mos(canvas, x - SD / 2, y, "n", finger, SWITCH_L, fingers=2, flip=True)
    top = y + finger
    for column in mos.source:
        canvas.vwire("met1", column, top - 0.1, top + STRAP[1], DROP)
    canvas.box("met1", mos.source[0] - DROP / 2, top + STRAP[0], mos.source[-1] + DROP / 2, top + STRAP[1])
    return mos


def tie_strip(canvas, x0, x1, y):
    """A p tap strip along x on VSS, merging into the ring sides at its ends."""
    canvas.box("tap", x0, y - CONTACT / 2, x1, y + CONTACT / 2)
    canvas.box("li", x0, y - CONTACT / 2, x1, y + CONTACT / 2)
    canvas.box("psdm", x0, y - CONTACT / 2 - 0.125, x1, y + CONTACT / 2 + 0.125)
    pitch = 2 * CONTACT
    for k in range(int((x1 - x0 - 0.6) / pitch)):
        x = x0 + 0.3 + k * pitch
        canvas.box("licon", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)


def draw(layout):
    c = Canvas(layout, "ladder")

    # Draw the ladder with a dummy unit at each end
    units = {k: Resistor(c, k * PITCH, 0, *UNIT) for k in range(-1, TAPS + 1)}
    height = units[0].height
    right = TAPS * PITCH + UNIT[0]
    resistor_markers(c, -PITCH, 0, right, height)
    ladder_ring = tap_ring(c, -PITCH - LADDER_MARGIN, -LADDER_MARGIN, right + LADDER_MARGIN, height + LADDER_MARGIN, "p")

    # Tie the dummies to the ring
    for k, side in ((-1, ladder_ring[0]), (TAPS, ladder_ring[2])):
        for x, y in (units[k].bottom, units[k].top):
            c.hwire("met1", side, x, y, 0.5)
            c.mcon(side, y, pad=False)

    # Join the units in series, even taps below and odd taps above
    low, high = units[0].bottom[1], units[0].top[1]
    for k in range(1, TAPS):
        x, y = tap_x(k), (high if k % 2 else low)
        # Cover the full height of the heads, because a shorter bridge leaves a notch under the met1 spacing
        c.box("met1", x - 0.6, y - 1.05, x + 0.6, y + 1.05)
        c.label("met1", f"t{k}", x, y)
    c.label("met1", "dbot", *units[0].bottom)
    c.label("met1", "dtop", *units[TAPS - 1].bottom)

    # Bring every tap straight down, odd taps over the gap in met2
    leaf = LEVELS[0][1] / 2
    strap = snap(LEAF_Y + leaf + sum(STRAP) / 2)
    for k in range(TAPS):
        x = tap_x(k)
        start = low
        if k % 2:
            start = ODD_VIA_Y
            c.via1(x, high)
            c.vwire("met2", x, start, high, 0.3)
            c.via1(x, start)
        c.vwire("met1", x, strap - DROP / 2, start, DROP)

    # Draw the tree one level a row, each switch centred under its two inputs
    anchors = [snap(tap_x(k) + LEAF_OFFSET) for k in range(TAPS)]
    strap_top = LEAF_Y + leaf + STRAP[1]
    feeds = None
    channels = []
    for level, (bit, width) in enumerate(LEVELS, start=1):
        finger = width / 2
        y = snap(strap_top - STRAP[1] - finger)
        switches = [switch(c, x, y, finger) for x in anchors]

        # Feed the leaf sources from their tap lines and the others from the row above
        middle = snap(y + finger + sum(STRAP) / 2)
        for k, x in enumerate(anchors):
            if feeds is None:
                c.hwire("met1", tap_x(k), x, middle, DROP)
            else:
                feeds[k].drop(f"s{level - 1}_{k}", x, middle)

        # Route gates and drains into the channel below
        base = snap(y - ROW_GAP - CHANNEL)
        gates = Channel(c, base, [f"{bit}_n", bit])
        count = len(anchors) // 2
        names = ["fb"] if count == 1 else [f"s{level}_{j}" for j in range(count)]
        outputs = [Channel(c, base + 1.0, [name]) for name in names]
        for i, mos in enumerate(switches):
            gates.drop(bit if i % 2 else f"{bit}_n", *mos.gate)
            outputs[i // 2].drop(names[i // 2], mos.drain[0], y)

        # Invert the select bit at the left end of the row
        for kind, x, ring_x in (("p", PFET_X, WELL[0] - CONTACT / 2), ("n", NFET_X, TREE_LEFT - CONTACT / 2)):
            w = INVERTER[kind]
            mos = Mos(c, x, y, kind, w, SWITCH_L, flip=True)
            gates.drop(f"{bit}_n", mos.drain[0], y)
            gates.drop(bit, *mos.gate)
            c.hwire("met1", ring_x, mos.source[0], y + w / 2, DROP)
            c.mcon(ring_x, y + w / 2, pad=False)
            if kind == "p" and level == 1:
                c.label("met1", "vin", (ring_x + mos.source[0]) / 2, y + w / 2)

        gates.finish()
        c.label("met2", bit, min(gates.reach[bit]), gates.tracks[bit])
        channels += outputs
        feeds = outputs
        anchors = [snap((anchors[2 * j] + anchors[2 * j + 1]) / 2) for j in range(count)]
        strap_top = base - ROW_GAP

        # Add a substrate tap under this level, because the middle rows are more than 15 um from the rings (LU.2)
        if level == TIE_LEVEL:
            tie_strip(c, TREE_LEFT, right + LADDER_MARGIN, snap(base - ROW_GAP / 2))

    # Draw the node tracks and label the root
    for channel in channels:
        channel.finish()
    root = channels[-1]
    c.label("met2", "fb", sum(root.reach["fb"]) / 2, root.tracks["fb"])

    # Ring the tree and the inverter nfets on VSS, the inverter pfets on VIN
    bottom = base - 0.4
    tree_top = ladder_ring[1] - CONTACT / 2 - RING_GAP - CONTACT
    tree_ring = tap_ring(c, TREE_LEFT, bottom, right + LADDER_MARGIN, tree_top, "p")
    tap_ring(c, WELL[0], bottom, WELL[1], LEAF_Y + INVERTER["p"] + 0.5, "n")

    # Fill the gap between the VSS rings with psdm, because their own implants end closer than 0.38 um
    edge = CONTACT + 0.125
    c.box("psdm", TREE_LEFT - edge, tree_top, right + LADDER_MARGIN + edge, ladder_ring[1])

    # Join the two VSS rings
    for x in LINK_X:
        c.mcon(x, ladder_ring[1], pad=False)
        c.mcon(x, tree_ring[3], pad=False)
        c.vwire("met1", x, tree_ring[3], ladder_ring[1], DROP)
    c.label("met1", "vss", LINK_X[0], (tree_ring[3] + ladder_ring[1]) / 2)
    return c.cell


if __name__ == "__main__":
    write_leaf(draw, str(Path(__file__).resolve().parent.parent / "build" / "layout"))
