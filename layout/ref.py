"""Reference cell layout"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, Channel, Mos, Resistor, resistor_markers, snap, spine, tap_ring  # noqa: E402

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
    first = strip[0][0]
    if first in DUMMY:
        model, finger, l = DUMMY[first]
        fingers = sum(count for _, count in strip)
        return model, finger, l, rail, [rail] * (fingers + 1)

    model, width, l, fingers, _, gate, source, _ = MOS[first]
    finger = width / fingers
    columns = [source]
    for name, count in strip:
        m, width, length, total, drain, g, source, _ = MOS[name]
        if (m, width / total, length, g) != (model, finger, l, gate):
            raise ValueError(f"{name} cannot share a strip with {first}")
        if columns[-1] not in (source, drain):
            raise ValueError(f"{name} does not meet the column before it")
        other = {source: drain, drain: source}
        for _ in range(count):
            columns.append(other[columns[-1]])
    return model, finger, l, gate, columns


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
    known = [net for net in ORDER if net in nets]
    return known + sorted(net for net in nets if net not in ORDER)


def draw_row(canvas, x, y, row, rail, skip):
    """Draw one row of strips from x; return its drops, right edge and top."""
    drops = []
    top = y
    for strip in row:
        model, w, l, gate, columns = strip_columns(strip, rail)
        mos = Mos(canvas, x, y, model[0], w, l, fingers=len(columns) - 1, lvt=model.endswith("lvt"))
        drops += [(net, cx, y + w) for cx, net in zip(mos.columns, columns) if net not in skip]
        drops.append((gate, *mos.gate))
        x = mos.bbox[2] + STRIP_GAP
        top = max(top, mos.bbox[3] + 0.02)
    return drops, x - STRIP_GAP, top


def channel_for(canvas, y, drops, extra=()):
    channel = Channel(canvas, y, order({net for net, _, _ in drops} | set(extra)))
    for drop in drops:
        channel.drop(*drop)
    return channel


def draw_block(canvas, x, y, kind, rows, skip):
    """Draw rows in a guard ring whose inner corner is (x, y); return the channels and the top."""
    rail = RAIL[kind]
    channels = []
    cursor = y + RING_MARGIN
    right = x
    for row in rows[:-1]:
        drops, edge, top = draw_row(canvas, x + RING_MARGIN, cursor, row, rail, skip)
        right = max(right, edge)
        channels.append(channel_for(canvas, top + 0.3, drops))
        cursor = channels[-1].top + 0.5
    drops, edge, top = draw_row(canvas, x + RING_MARGIN, cursor, rows[-1], rail, skip)
    right = max(right, edge)

    # Close the ring over the last row and tie it from the channel above
    ring = tap_ring(canvas, x, y, right + 0.4, top + 0.45, kind)
    channels.append(channel_for(canvas, ring[3] + 0.585, drops, [rail]))
    tie = x + 0.2
    canvas.mcon(tie, ring[3], pad=False)
    channels[-1].drop(rail, tie, ring[3])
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
    segments = resistor_segments()

    # Put both ends of every inner node on one side by following the chain
    side = {}
    ends = []
    for name, w, l, a, b in segments:
        if name == "dummy":
            ends.append(("bottom", "top"))
            continue
        if a in side:
            a_side = side[a]
        elif b in side:
            a_side = "top" if side[b] == "bottom" else "bottom"
        else:
            a_side = "bottom"
        b_side = "top" if a_side == "bottom" else "bottom"
        for net, s in ((a, a_side), (b, b_side)):
            if net not in outer:
                side[net] = s
        ends.append((a_side, b_side))

    # Place the strips under one set of markers
    strips = []
    cursor = x
    for name, w, l, a, b in segments:
        strips.append(Resistor(canvas, cursor, y, w, l))
        cursor += w + RES_GAP
    right = cursor - RES_GAP
    top = y + max(strip.height for strip in strips)
    resistor_markers(canvas, x, y, right, top)

    # Gather the ends of every net on each side
    points = {"top": {}, "bottom": {}}
    for index, ((name, w, l, a, b), sides, strip) in enumerate(zip(segments, ends, strips)):
        for net, s in zip((a, b), sides):
            points[s].setdefault(net, []).append((index, strip.top if s == "top" else strip.bottom))

    # Join neighbours in met1 and send every other end to a channel
    drops = {"top": [], "bottom": []}
    for s, nets in points.items():
        for net, found in nets.items():
            if net not in outer and len(found) == 2 and abs(found[0][0] - found[1][0]) == 1:
                (_, (x0, y0)), (_, (x1, _)) = found
                canvas.hwire("met1", x0, x1, y0, 0.5)
            else:
                drops[s] += [(net, px, py) for _, (px, py) in found]

    below = order({net for net, _, _ in drops["bottom"]})
    channels = [channel_for(canvas, y - 0.8 - (len(below) - 1) * 0.5 - 0.3, drops["bottom"]),
                channel_for(canvas, top + 0.8, drops["top"])]
    return channels, right, top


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
    spines = {}
    for net in order({net for channel in channels for net in channel.tracks}):
        holders = [channel for channel in channels if channel.reach.get(net)]
        if len(holders) < 2:
            continue
        if len(spines) == CORRIDOR_SPINES:
            raise ValueError(f"the corridor holds {CORRIDOR_SPINES} spines, and {net} needs one more")
        x = snap(corridor + (len(spines) + 0.5) * SPINE_PITCH)
        for channel in holders:
            channel.touch(net, x)
        spine(canvas, x, [channel.tracks[net] for channel in holders])
        spines[net] = (x, holders[0].tracks[net])
    for channel in channels:
        channel.finish()

    # Label ports and probed nets on their tracks
    for net in PORTS + PROBED:
        if net in spines:
            canvas.label("met2", net, *spines[net])
            continue
        holder = next((channel for channel in channels if channel.reach.get(net)), None)
        if holder is None:
            raise ValueError(f"net {net} reaches no track")
        canvas.label("met2", net, min(holder.reach[net]) + 0.05, holder.tracks[net])

    # Move the lower left corner to the origin
    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    path = os.path.join(ROOT, "build", "layout", "ref.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"ref: wrote {os.path.relpath(path, ROOT)}, {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
