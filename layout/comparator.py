"""Trim comparator layout"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (SD, SD_INNER, SPINE, STRAP, Canvas, Channel, Mos, columns_of, mim_bank, snap,  # noqa: E402
                     spine, tap_ring, to_origin, track_order, via3_landing, write_leaf)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Transistors: model, total width, length, fingers, drain, gate, source, bulk
MOS = {
    # clock buffer and tail
    "xbn1": ("nfet_01v8", 0.65, 0.15, 1, "clkb", "clk", "vss", "vss"),
    "xbp1": ("pfet_01v8", 1, 0.15, 1, "clkb", "clk", "vin", "vin"),
    "xbn2": ("nfet_01v8", 1.5, 0.15, 1, "clki", "clkb", "vss", "vss"),
    "xbp2": ("pfet_01v8", 3, 0.15, 2, "clki", "clkb", "vin", "vin"),
    "xtail": ("nfet_01v8", 1, 0.5, 2, "tail", "clki", "vss", "vss"),

    # input pair and latch
    "xinp": ("nfet_01v8", 6, 1, 4, "midn", "inp", "tail", "vss"),
    "xinn": ("nfet_01v8", 6, 1, 4, "midp", "inn", "tail", "vss"),
    "xln": ("nfet_01v8", 2, 1, 4, "outn", "outp", "midn", "vss"),
    "xlp": ("nfet_01v8", 2, 1, 4, "outp", "outn", "midp", "vss"),
    "xpn": ("pfet_01v8", 3, 1, 4, "outn", "outp", "vin", "vin"),
    "xpp": ("pfet_01v8", 3, 1, 4, "outp", "outn", "vin", "vin"),

    # precharge
    "xrn": ("pfet_01v8", 0.5, 0.15, 1, "outn", "clki", "vin", "vin"),
    "xrp": ("pfet_01v8", 0.5, 0.15, 1, "outp", "clki", "vin", "vin"),
    "xrmn": ("pfet_01v8", 0.5, 0.15, 1, "midn", "clki", "vin", "vin"),
    "xrmp": ("pfet_01v8", 0.5, 0.15, 1, "midp", "clki", "vin", "vin"),

    # side buffers
    "xsi1n": ("nfet_01v8", 1, 0.15, 1, "seth", "outn", "vss", "vss"),
    "xsi1p": ("pfet_01v8", 0.42, 1, 1, "seth", "outn", "vin", "vin"),
    "xri1n": ("nfet_01v8", 1, 0.15, 1, "reseth", "outp", "vss", "vss"),
    "xri1p": ("pfet_01v8", 0.42, 1, 1, "reseth", "outp", "vin", "vin"),
    "xsi2n": ("nfet_01v8", 0.65, 0.15, 1, "setn", "seth", "vss", "vss"),
    "xsi2p": ("pfet_01v8", 0.65, 0.15, 1, "setn", "seth", "vin", "vin"),
    "xri2n": ("nfet_01v8", 0.65, 0.15, 1, "resetn", "reseth", "vss", "vss"),
    "xri2p": ("pfet_01v8", 0.65, 0.15, 1, "resetn", "reseth", "vin", "vin"),

    # NAND latch
    "xs1n": ("nfet_01v8", 0.65, 0.15, 1, "q", "setn", "s1", "vss"),
    "xs2n": ("nfet_01v8", 0.65, 0.15, 1, "s1", "qb", "vss", "vss"),
    "xs1p": ("pfet_01v8", 0.65, 0.15, 1, "q", "setn", "vin", "vin"),
    "xs2p": ("pfet_01v8", 0.65, 0.15, 1, "q", "qb", "vin", "vin"),
    "xr1n": ("nfet_01v8", 0.65, 0.15, 1, "qb", "resetn", "r1", "vss"),
    "xr2n": ("nfet_01v8", 0.65, 0.15, 1, "r1", "q", "vss", "vss"),
    "xr1p": ("pfet_01v8", 0.65, 0.15, 1, "qb", "resetn", "vin", "vin"),
    "xr2p": ("pfet_01v8", 1, 0.15, 1, "qb", "q", "vin", "vin"),

    # output driver
    "xon": ("nfet_01v8", 1, 0.15, 1, "dec", "qb", "vss", "vss"),
    "xop": ("pfet_01v8", 2, 0.15, 1, "dec", "qb", "vin", "vin"),
}

# Mirror images: each device and net of the left side with its image on the right
DEVICE_IMAGES = {
    "xinp": "xinn", "xln": "xlp", "xpn": "xpp", "xrn": "xrp", "xrmn": "xrmp",
    "xsi1n": "xri1n", "xsi1p": "xri1p", "xsi2n": "xri2n", "xsi2p": "xri2p",
    "xs1n": "xr1n", "xs2n": "xr2n", "xs1p": "xr1p", "xs2p": "xr2p", "xtail": "xtail",
}
NET_IMAGES = {"inp": "inn", "midn": "midp", "outn": "outp", "seth": "reseth", "setn": "resetn", "q": "qb", "s1": "r1"}

IMAGE_OF_NET = {**NET_IMAGES, **{right: left for left, right in NET_IMAGES.items()}}
IMAGE_OF_DEVICE = {**DEVICE_IMAGES, **{right: left for left, right in DEVICE_IMAGES.items()}}

# xr2p is wider than its image, so each side of that pair is drawn on its own
UNEQUAL = {"xs2p"}

# Dummies: model, finger width, length, with every terminal on the rail of their ring
DUMMY = {
    "dpair": ("nfet_01v8", 1.5, 1),
    "dlatchn": ("nfet_01v8", 0.5, 1),
    "dlatchp": ("pfet_01v8", 0.75, 1),
}

# Mirrored blocks from bottom to top, one row each in its own ring: name, ring kind, rail,
# strips of the left side from its outer end to the axis, and the half device on the axis.
# The pairs run B A A B on the left and A B B A on the right, one finger a strip.
MIRRORED = [
    ("pair", "p", "vss", [[("dpair", 1)], [("xinn", 1)], [("xinp", 1)], [("xinp", 1)], [("xinn", 1)]], "xtail"),
    ("nlatch", "p", "vss", [[("dlatchn", 1)], [("xlp", 1)], [("xln", 1)], [("xln", 1)], [("xlp", 1)]], None),
    ("platch", "n", "vin", [[("dlatchp", 1)], [("xpp", 1)], [("xpn", 1)], [("xpn", 1)], [("xpp", 1)]], None),
    ("pside", "n", "vin", [[("xs2p", 1)], [("xs1p", 1)], [("xsi2p", 1)], [("xsi1p", 1)], [("xrn", 1)],
                           [("xrmn", 1)]], None),
    ("nside", "p", "vss", [[("xs2n", 1)], [("xs1n", 1)], [("xsi2n", 1)], [("xsi1n", 1)]], None),
]

# Nets that change sides in a block's channel, the first of each pair climbing to met3 at the axis.
# midn and outn cross twice with the layers swapped, so both sides carry the same crossing metal.
CROSSINGS = {
    "pair": [("midn", "midp"), ("inp", "inn")],
    "nlatch": [("midp", "midn"), ("outn", "outp")],
    "platch": [("outp", "outn")],
    "pside": [("q", "qb")],
}

# Clock buffer and output driver above the mirrored blocks: name, ring kind, rail, strips from the left
CLOCK = [
    ("clockn", "p", "vss", [[("xbn1", 1)], [("xbn2", 1)], [("xon", 1)]]),
    ("clockp", "n", "vin", [[("xbp1", 1)], [("xbp2", 2)], [("xop", 1)]]),
]

# The clock channels reach qb on its own side, and these nets in the left corridor
CLOCK_RIGHT = {"qb"}
CLOCK_ONLY = ["clk", "clkb", "dec"]

# TREF capacitor bank under the pair: unit width, length, columns, rows, top plate, bottom plate, units
MIM = (50, 25, 2, 4, "inn", "vss", [f"xci{k}" for k in range(1, 9)])

PORTS = ["vin", "vss", "inp", "inn", "clk", "dec"]
PROBED = ["outn", "outp"]

# Track order in every channel, with the pairs that cross kept together
ORDER = ["vss", "vin", "tail", "midn", "midp", "outn", "outp", "inp", "inn", "clki", "seth", "reseth",
         "setn", "resetn", "q", "qb", "s1", "r1", "clk", "clkb", "dec"]

STRIP_GAP = 0.4
AXIS_GAP = 1.0
RING_MARGIN = 0.6
BLOCK_GAP = 1.5
PITCH = 0.5
PAIR_LEVELS = 2
CROSS = 0.6
SPINE_PITCH = 0.7
CORRIDOR_GAP = 1.0
MIM_GAP = 3.0
LANDING = 1.5


def image(net):
    """The net on the other side, or the net itself when it spans both"""
    return IMAGE_OF_NET.get(net, net)


def image_device(name):
    return IMAGE_OF_DEVICE.get(name, name)


class Mirrored(Canvas):
    """A view of a canvas that draws every box twice, as drawn and mirrored about x = 0."""

    def __init__(self, canvas):
        self.layout, self.cell, self.index = canvas.layout, canvas.cell, canvas.index

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0, y0, x1, y1)
        super().box(layer, -x1, y0, -x0, y1)

    def label(self, layer, text, x, y):
        raise ValueError(f"label {text} names one side only")


def strip_columns(strip, rail):
    """Model, finger width, length, gate net and the net of every column of one strip"""
    return columns_of(strip, rail, MOS, DUMMY)


def strip_length(fingers, l):
    return 2 * SD + fingers * l + (fingers - 1) * SD_INNER


def check_tables():
    drawn = {}

    def count(name, fingers, rail):
        if MOS[name][7] != rail:
            raise ValueError(f"{name} has its bulk on {MOS[name][7]}, but sits in the {rail} ring")
        drawn[name] = drawn.get(name, 0) + fingers

    for _, _, rail, strips, axis in MIRRORED:
        for strip in strips:
            for name, fingers in strip:
                if name in DUMMY:
                    continue
                count(name, fingers, rail)
                count(image_device(name), fingers, rail)
        if axis:
            count(axis, 2, rail)
    for _, _, rail, strips in CLOCK:
        for strip in strips:
            for name, fingers in strip:
                count(name, fingers, rail)
    for name, entry in MOS.items():
        if drawn.get(name) != entry[3]:
            raise ValueError(f"{name} is drawn with {drawn.get(name, 0)} fingers, the table has {entry[3]}")

    # Check every image against its device
    for left, right in DEVICE_IMAGES.items():
        a, b = MOS[left], MOS[right]
        if [image(net) for net in a[4:]] != list(b[4:]):
            raise ValueError(f"{right} is not the mirror image of {left} in its nets")
        if a[:4] != b[:4] and left not in UNEQUAL:
            raise ValueError(f"{right} differs in size from {left}, and {left} is not drawn on its own")
    for name, crossings in CROSSINGS.items():
        for a, b in crossings:
            if image(a) != b:
                raise ValueError(f"{a} and {b} cross in {name} but are not images")
    width, l, columns, rows, _, _, units = MIM
    if len(units) != columns * rows:
        raise ValueError(f"a {columns} by {rows} bank cannot hold {', '.join(units)}")


def ring_half(outer):
    """Half width of a ring centred on the axis whose tap contacts along the top are centred with room at both ends."""
    pitch = 0.34
    count = math.ceil((2 * outer + 0.14) / pitch - 1e-6)
    return snap((count * pitch - 0.14) / 2)


class Slots:
    """Horizontal met2 tracks of a mirrored channel.

    A track holds a net on the left and its image on the right. Tracks of
    nets that are their own image run through; the others stop short of
    the axis, and a pair that changes sides is joined there by crossing().
    """

    def __init__(self, y, nets, crossings):
        self.crossings = crossings
        self.crossed = {net for pair in crossings for net in pair}
        self.tracks = {}
        level = 0
        after_pair = False
        for net in order(nets):
            opens_pair = net in self.crossed and self.tracks.get(image(net)) is None

            # Keep the met3 of two neighbouring crossings apart
            if opens_pair and after_pair:
                level += 1

            # Space the two nets of a pair apart, because their coupling lowers the gain
            # of the integration phase and raises the latch's share of the offset
            if net in self.crossed and not opens_pair:
                level += PAIR_LEVELS
            self.tracks[net] = snap(y + 0.15 + level * PITCH)
            after_pair = net in self.crossed and not opens_pair
            level += 1
        self.top = snap(y + (level - 1) * PITCH + 0.3)
        self.reach = {net: [] for net in self.tracks}

    def drop(self, canvas, net, x, y_from, record=True):
        """Run met1 from a terminal up to the track of the net it has on the left side."""
        y = self.tracks[net]
        canvas.vwire("met1", x, y_from, y + 0.16, 0.26)
        canvas.via1(x, y)
        if record:
            self.reach[net].append(x)

    def finish(self, canvas, spines):
        """Draw the left part of every track out to its spine; a Mirrored canvas adds the right."""
        for net, xs in self.reach.items():
            xs = xs + ([spines[net]] if net in spines else [])
            if not xs:
                continue
            if image(net) == net:
                right = 0
            elif net in self.crossed:
                right = -CROSS
            else:
                right = max(xs) + 0.2
            canvas.hwire("met2", min(xs) - 0.2, right, self.tracks[net], 0.3)

    def crossing(self, canvas):
        """Join each crossing pair across the axis, the first net in met3 and its image in met2."""
        for first, second in self.crossings:
            for net, layer, width in ((first, "met3", SPINE), (second, "met2", 0.3)):
                start, end = self.tracks[net], self.tracks[image(net)]
                canvas.hwire(layer, -CROSS, width / 2, start, width)
                canvas.vwire(layer, 0, min(start, end) - width / 2, max(start, end) + width / 2, width)
                canvas.hwire(layer, -width / 2, CROSS, end, width)
            canvas.via2(-CROSS, self.tracks[first])
            canvas.via2(CROSS, self.tracks[second])


def order(nets):
    return track_order(nets, ORDER)


def place_left(canvas, mirror, x_right, y, strips, rail):
    """Draw the left side's strips leftwards from x_right, gate pads outwards, each with its image.

    Returns the drops as (net, x, y_from, y_from of the image when that is drawn on its own),
    the row's top and its outer edge.
    """
    drops = []
    top = y
    cursor = x_right
    for strip in reversed(strips):
        model, w, l, gate, columns = strip_columns(strip, rail)
        fingers = len(columns) - 1
        x = cursor - strip_length(fingers, l)
        name = strip[0][0]
        if name not in UNEQUAL:
            mos = Mos(mirror, x, y, model[0], w, l, fingers=fingers, pad_side="left")
            drops += [(net, cx, y + w, None) for cx, net in zip(mos.columns, columns)]
            drops.append((gate, *mos.gate, None))
        else:
            entry = MOS[image_device(name)]
            w_image = snap(entry[1] / entry[3])
            mos = Mos(canvas, x, y, model[0], w, l, fingers=fingers, pad_side="left")
            other = Mos(canvas, -mos.bbox[2], y, model[0], w_image, l, fingers=fingers, pad_side="right")
            drops += [(net, cx, y + w, y + w_image) for cx, net in zip(mos.columns, columns)]
            drops.append((gate, *mos.gate, other.gate[1]))
            top = max(top, other.bbox[3] + 0.02)
        top = max(top, mos.bbox[3] + 0.02)
        cursor = mos.bbox[0] - STRIP_GAP
    return drops, top, cursor + STRIP_GAP


def place_centred(canvas, y, strips, rail):
    """Draw strips left to right, centred on the axis; return the drops, the row's top and its half width."""
    widths = []
    for strip in strips:
        _, _, l, _, columns = strip_columns(strip, rail)
        widths.append(strip_length(len(columns) - 1, l) + 0.615)
    start = -(sum(widths) + STRIP_GAP * (len(strips) - 1)) / 2
    cursor = start
    drops = []
    top = y
    for strip in strips:
        model, w, l, gate, columns = strip_columns(strip, rail)
        mos = Mos(canvas, snap(cursor), y, model[0], w, l, fingers=len(columns) - 1)
        drops += [(net, cx, y + w) for cx, net in zip(mos.columns, columns)]
        drops.append((gate, *mos.gate))
        top = max(top, mos.bbox[3] + 0.02)
        cursor = mos.bbox[2] + STRIP_GAP
    return drops, top, max(-start, cursor - STRIP_GAP)


def draw_mirrored(canvas, mirror, y0, block):
    """Draw one mirrored block with its ring from y0; return its channel."""
    name, kind, rail, strips, axis = block
    y = y0 + RING_MARGIN
    drops = []
    top = y
    inner = -AXIS_GAP

    # Put the half device on the axis, its inner column shared with its image
    if axis:
        model, width, l, fingers, drain, gate, source, _ = MOS[axis]
        w = snap(width / fingers)
        length = strip_length(1, l)
        mos = Mos(mirror, SD / 2 - length, y, model[0], w, l, pad_side="left")
        drops += [(source, mos.columns[0], y + w, None), (drain, mos.columns[1], y + w, None),
                  (gate, mos.gate[0], mos.gate[1], None)]
        top = mos.bbox[3] + 0.02
        inner = mos.bbox[0] - STRIP_GAP

    # Place the left side outwards from the axis
    row, row_top, outer = place_left(canvas, mirror, inner, y, strips, rail)
    drops += row
    top = max(top, row_top)
    half = ring_half(-outer + RING_MARGIN)
    ring = tap_ring(canvas, -half, y0, half, top + 0.45, kind)

    # Gather the drops in the channel over the ring
    slots = Slots(ring[3] + 0.585, {net for net, *_ in drops} | {rail}, CROSSINGS.get(name, []))
    for net, x, y_from, y_image in drops:
        if y_image is None:
            slots.drop(mirror, net, x, y_from)
        else:
            slots.drop(canvas, net, x, y_from)
            slots.drop(canvas, net, -x, y_image, record=False)
    tie = -half + 0.2
    mirror.mcon(tie, ring[3], pad=False)
    slots.drop(mirror, rail, tie, ring[3])
    slots.crossing(canvas)
    return slots, half


def draw_clock(canvas, y0, block):
    """Draw the clock buffer or output block centred on the axis from y0; return its channel."""
    name, kind, rail, strips = block
    drops, top, extent = place_centred(canvas, y0 + RING_MARGIN, strips, rail)
    half = ring_half(extent + RING_MARGIN)
    ring = tap_ring(canvas, -half, y0, half, top + 0.45, kind)
    channel = Channel(canvas, ring[3] + 0.585, order({net for net, _, _ in drops} | {rail}))
    for drop in drops:
        channel.drop(*drop)
    tie = -half + 0.2
    canvas.mcon(tie, ring[3], pad=False)
    channel.drop(rail, tie, ring[3])
    return channel, half


def draw(layout):
    """Create the cell comparator in layout and return it."""
    check_tables()
    canvas = Canvas(layout, "comparator")
    mirror = Mirrored(canvas)

    # Stack the mirrored blocks, then the clock blocks
    mirrored = []
    halves = []
    y = 0.0
    for block in MIRRORED:
        slots, half = draw_mirrored(canvas, mirror, y, block)
        mirrored.append(slots)
        halves.append(half)
        y = slots.top + BLOCK_GAP
    clocks = []
    for block in CLOCK:
        channel, half = draw_clock(canvas, y, block)
        clocks.append(channel)
        halves.append(half)
        y = channel.top + BLOCK_GAP

    # Place the TREF bank under the pair
    width, l, columns, rows, top_net, bottom_net, _ = MIM
    bank_width = 1.6 + columns * width + (columns - 1) * 1.2 + 0.3
    bank_height = 0.6 + rows * l + (rows - 1) * 1.2
    bank_top = -0.17 - MIM_GAP - LANDING
    _, bank = mim_bank(canvas, snap(-bank_width / 2), snap(bank_top - bank_height), width, l, columns, rows)
    landing = snap(bank[3] + LANDING)

    # Gather where each spine meets its tracks on either side
    left, right, centre = {}, {}, {}
    for slots in mirrored:
        for net, xs in slots.reach.items():
            if xs:
                left.setdefault(net, []).append(slots.tracks[net])
                right.setdefault(image(net), []).append(slots.tracks[net])
    for channel in clocks:
        for net, y_track in channel.tracks.items():
            if net in CLOCK_ONLY:
                centre.setdefault(net, []).append(y_track)
            elif net in CLOCK_RIGHT:
                right.setdefault(net, []).append(y_track)
            else:
                left.setdefault(net, []).append(y_track)
                right.setdefault(net, []).append(y_track)
    forced = {image(top_net), bottom_net}
    needed = [net for net in order(set(left)) if len(left[net]) > 1 or net in forced]
    for net in needed:
        if len(right.get(image(net), [])) < 2 and net not in forced:
            raise ValueError(f"{net} has a spine on the left, but its image {image(net)} has none on the right")

    # Draw the spines in the corridors, the left ones for the nets and the right ones for their images
    corridor = max(halves) + 0.17 + CORRIDOR_GAP
    spines_left, spines_right = {}, {}
    for k, net in enumerate(needed + CLOCK_ONLY):
        x = snap(corridor + (k + 0.5) * SPINE_PITCH)
        if net in CLOCK_ONLY:
            spine(canvas, -x, centre[net])
            spines_left[net] = -x
            continue
        spine(canvas, -x, left[net])
        spine(canvas, x, right[image(net)])
        spines_left[net], spines_right[image(net)] = -x, x

    # Run the input spines down to the bank, and the rail into its bottom plate
    for x, points in ((spines_right[top_net], right[top_net]), (spines_left[image(top_net)], left[image(top_net)])):
        canvas.vwire("met3", x, landing - 0.3, min(points), SPINE)
    for x in (spines_left[bottom_net], spines_right[bottom_net]):
        canvas.vwire("met3", x, bank[3] - 1.0, min(left[bottom_net]), SPINE)
    x_top = spines_right[top_net]
    via3_landing(canvas, x_top, landing)
    canvas.vwire("met4", x_top, bank[3] - 1.0, landing + STRAP / 2, STRAP)

    # Finish the tracks out to their spines
    for slots in mirrored:
        slots.finish(mirror, spines_left)
    for channel in clocks:
        for net in channel.tracks:
            if channel.reach[net] and net in spines_left and net not in CLOCK_RIGHT:
                channel.touch(net, spines_left[net])
            if channel.reach[net] and net in spines_right and net not in CLOCK_ONLY:
                channel.touch(net, spines_right[net])
        channel.finish()

    # Label ports and probed nets on their spines, each on its own side
    for net in PORTS + PROBED:
        if net in NET_IMAGES.values():
            x, y_label = spines_right[net], right[net][0]
        elif net in spines_left:
            x, y_label = spines_left[net], (left.get(net) or centre.get(net))[0]
        else:
            raise ValueError(f"net {net} has no spine to carry its label")
        canvas.label("met2", net, x, y_label)

    return to_origin(canvas.cell)


if __name__ == "__main__":
    write_leaf(draw, os.path.join(ROOT, "build", "layout"))
