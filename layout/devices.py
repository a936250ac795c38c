"""SKY130 device shapes for the reference core"""

import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
}

GRID = 0.005

# Drawn sizes, um
CONTACT = 0.17
CONTACT_SPACE = 0.17
MCON_SPACE = 0.19
SD = 0.29
SD_INNER = 0.33
TRACK = 0.3
DROP = 0.26
VIA1 = 0.15
VIA2 = 0.2
SPINE = 0.34
RES_CONTACT = (0.19, 2.0)
RES_CONTACT_SPACE = 0.52
RES_HEAD = 2.08


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


class Canvas:
    """One cell of a layout, drawn in microns"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        """Fill a box with as many square cuts as fit, centred, and return their count."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
        left = down((x0 + x1 - nx * pitch + space) / 2)
        bottom = down((y0 + y1 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return nx * ny

    # Contacts and vias centred on a point
    def via1(self, x, y):
        self.box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("met3", x - SPINE / 2, y - SPINE / 2, x + SPINE / 2, y + SPINE / 2)

    def mcon(self, x, y, pad=True):
        """An mcon with its met1 pad, and an li pad unless it sits on li already."""
        self.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        if pad:
            self.box("li", x - CONTACT / 2, y - 0.165, x + CONTACT / 2, y + 0.165)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def poly_contact(self, x, y):
        """A gate contact on poly, with its li pad and npc."""
        half = CONTACT / 2
        self.box("licon", x - half, y - half, x + half, y + half)
        self.box("poly", x - half - 0.08, y - half - 0.05, x + half + 0.08, y + half + 0.05)
        self.box("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
        self.box("li", x - half - 0.08, y - half, x + half + 0.08, y + half)


class Mos:
    """A transistor of one or more fingers on one strip of diffusion.

    The strip runs along x with its gates across it. Columns of source and
    drain contacts alternate from the left, starting with the source. A poly
    bar joins the gates above the strip (or below it with flip) and its li
    runner ends in a gate pad beyond the strip's right end.
    """

    def __init__(self, canvas, x, y, kind, w, l, fingers=1, lvt=False, flip=False, pad_side="right"):
        self.kind, self.w, self.l, self.fingers = kind, w, l, fingers
        self.x, self.y = x, y
        pitch_inner = SD_INNER + l
        self.length = 2 * SD + fingers * l + (fingers - 1) * SD_INNER
        sign = -1 if flip else 1

        # Diffusion and gates
        canvas.box("diff", x, y, x + self.length, y + w)
        self.gates = []
        for finger in range(fingers):
            gx = x + SD + finger * pitch_inner
            self.gates.append(gx + l / 2)
            if flip:
                canvas.box("poly", gx, y - 0.49, gx + l, y + w + 0.13)
            else:
                canvas.box("poly", gx, y - 0.13, gx + l, y + w + 0.49)

        # Source and drain columns
        self.columns = []
        centres = [x + SD / 2] + [x + SD + (k + 1) * l + k * SD_INNER + SD_INNER / 2 for k in range(fingers - 1)]
        centres.append(x + self.length - SD / 2)
        for cx in centres:
            strip_column(canvas, snap(cx), y, w)
            self.columns.append(snap(cx))

        # Gate bar, runner and pad
        edge = y + w if not flip else y
        bar_near, bar_far = edge + sign * 0.13, edge + sign * 0.49
        runner = edge + sign * 0.325
        pad_x = x + self.length + 0.45 if pad_side == "right" else x - 0.45
        bar_x0 = min(self.gates[0] - l / 2, pad_x)
        bar_x1 = max(self.gates[-1] + l / 2, pad_x)
        canvas.box("poly", bar_x0, bar_near, bar_x1, bar_far)
        contacts = [pad_x] + (self.gates if l >= 0.33 else [])
        for cx in contacts:
            canvas.poly_contact(cx, runner)
        canvas.box("npc", min(contacts) - 0.185, runner - 0.185, max(contacts) + 0.185, runner + 0.185)
        canvas.box("li", min(contacts) - 0.085, runner - 0.085, max(contacts) + 0.085, runner + 0.085)
        canvas.mcon(pad_x, runner, pad=False)
        self.gate = (snap(pad_x), snap(runner))
        low, high = sorted((y, edge + sign * 0.49))
        self.bbox = (min(x, pad_x - 0.165), low, max(x + self.length, pad_x + 0.165), max(high, y + w))

        # Implants
        implant = "nsdm" if kind == "n" else "psdm"
        canvas.box(implant, x - 0.125, y - 0.125, x + self.length + 0.125, y + w + 0.125)
        if lvt:
            canvas.box("lvtn", x - 0.18 + SD, y - 0.18, x + self.length - SD + 0.18, y + w + 0.18)

    @property
    def source(self):
        return self.columns[0::2]

    @property
    def drain(self):
        return self.columns[1::2]


class Resistor:
    """A straight res_high_po strip running along y, with a contact head at each end.

    The marker layers are drawn over a whole array by markers().
    """

    def __init__(self, canvas, x, y, w, l):
        self.x, self.y, self.w, self.l = x, y, w, l
        top = y + l + 2 * RES_HEAD
        self.height = l + 2 * RES_HEAD
        canvas.box("poly", x, y, x + w, top)
        canvas.box("polyres", x, y + RES_HEAD, x + w, y + RES_HEAD + l)
        count = max(1, int((w - 0.16 + RES_CONTACT_SPACE) / (RES_CONTACT[0] + RES_CONTACT_SPACE) + 1e-6))
        span = count * RES_CONTACT[0] + (count - 1) * RES_CONTACT_SPACE
        left = down(x + (w - span) / 2)
        for head in (y + 0.08, top - 0.08 - RES_CONTACT[1]):
            for k in range(count):
                cx = left + k * (RES_CONTACT[0] + RES_CONTACT_SPACE)
                canvas.box("licon", cx, head, cx + RES_CONTACT[0], head + RES_CONTACT[1])
        self.ends = []
        for y0, y1 in ((y, y + 2.16), (top - 2.16, top)):
            canvas.box("li", x, y0, x + w, y1)
            canvas.cuts("mcon", x, y0, x + w, y1, CONTACT, MCON_SPACE, margin=0.08)
            canvas.box("met1", x + (0.05 if w < 0.5 else 0.03), y0 + 0.03, x + w - (0.05 if w < 0.5 else 0.03), y1 - 0.03)
            self.ends.append((snap(x + w / 2), snap((y0 + y1) / 2)))

    @property
    def bottom(self):
        return self.ends[0]

    @property
    def top(self):
        return self.ends[1]


def resistor_markers(canvas, x0, y0, x1, y1):
    """psdm, npc and rpm over an array of res_high_po strips whose poly spans the box."""
    canvas.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    canvas.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    grow = max(0.2, (1.27 - (x1 - x0)) / 2)
    canvas.box("rpm", x0 - grow, y0 - 0.2, x1 + grow, y1 + 0.2)


def tap_ring(canvas, x0, y0, x1, y1, kind):
    """A guard ring of tap whose inner edge is the box: p tap for the substrate, n tap inside nwell.

    Returns the ring's centre line as (left, bottom, right, top); li runs all round it.
    """
    width = CONTACT
    left, bottom, right, top = x0 - width, y0 - width, x1 + width, y1 + width
    for box in ((left, bottom, right, y0), (left, y1, right, top), (left, y0, x0, y1), (x1, y0, right, y1)):
        canvas.box("tap", *box)
        canvas.box("li", *box)
    implant = "psdm" if kind == "p" else "nsdm"
    for box in ((left - 0.125, bottom - 0.125, right + 0.125, y0 + 0.125),
                (left - 0.125, y1 - 0.125, right + 0.125, top + 0.125),
                (left - 0.125, y0 + 0.125, x0 + 0.125, y1 - 0.125),
                (x1 - 0.125, y0 + 0.125, right + 0.125, y1 - 0.125)):
        canvas.box(implant, *box)

    # Contacts along each side
    for x in _steps(left + 0.1, right - 0.1):
        canvas.box("licon", x, bottom, x + CONTACT, y0)
        canvas.box("licon", x, y1, x + CONTACT, top)
    for y in _steps(y0 + 0.2, y1 - 0.2):
        canvas.box("licon", left, y, x0, y + CONTACT)
        canvas.box("licon", x1, y, right, y + CONTACT)
    if kind == "n":
        canvas.box("nwell", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    centre = width / 2
    return (snap(x0 - centre), snap(y0 - centre), snap(x1 + centre), snap(y1 + centre))


def _steps(start, stop):
    pitch = CONTACT + CONTACT_SPACE
    count = int((stop - start - CONTACT) / pitch + 1e-6) + 1
    offset = down((start + stop - (count * pitch - CONTACT_SPACE)) / 2)
    return [offset + k * pitch for k in range(count)]


class Channel:
    """Horizontal met2 tracks, one a net, that met1 drops meet through via1.

    Tracks are drawn by finish() from the leftmost to the rightmost point
    that reaches them, so drops and spines may be added in any order.
    """

    def __init__(self, canvas, y, nets, pitch=0.5):
        self.canvas = canvas
        self.y = y
        self.pitch = pitch
        self.tracks = {net: snap(y + TRACK / 2 + k * pitch) for k, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.top = snap(y + (len(nets) - 1) * pitch + TRACK)

    def drop(self, net, x, y_from):
        """Run met1 from a terminal at (x, y_from) to the net's track."""
        y = self.tracks[net]
        reach = 0.16 if y > y_from else -0.16
        self.canvas.vwire("met1", x, min(y_from, y + reach), max(y_from, y + reach), DROP)
        self.canvas.via1(x, y)
        self.reach[net].append(x)

    def touch(self, net, x):
        """Extend a track to x, where a spine or a label will meet it."""
        self.reach[net].append(x)

    def finish(self):
        for net, xs in self.reach.items():
            if xs:
                self.canvas.hwire("met2", min(xs) - 0.2, max(xs) + 0.2, self.tracks[net], TRACK)


def spine(canvas, x, points):
    """A met3 riser at x joining tracks at the given heights through via2."""
    ys = sorted(points)
    canvas.vwire("met3", x, ys[0] - SPINE / 2, ys[-1] + SPINE / 2, SPINE)
    for y in ys:
        canvas.via2(x, y)


# MIM capacitors (sky130_fd_pr__cap_mim_m3_1) and their met4 straps

LAYERS.update({"capm": (89, 44), "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5)})

VIA3 = 0.2
MIM_SPACE = 1.2
MIM_MARGIN = 0.3
MIM_TAB = 1.6
MIM_VIA3_SPACE = 1.8
STRAP = 1.0


def mim_bank(canvas, x, y, w, l, columns, rows):
    """A grid of w by l capm units on one met3 bottom plate, all under one met4 top plate.

    The bottom plate reaches MIM_TAB further left than the units, where mim_bottom_strap()
    lands. Returns the boxes of the units and of the whole bank.
    """
    left = x + MIM_TAB
    units = []
    for i in range(columns):
        for j in range(rows):
            ux, uy = left + i * (w + MIM_SPACE), y + MIM_MARGIN + j * (l + MIM_SPACE)
            canvas.box("capm", ux, uy, ux + w, uy + l)
            canvas.cuts("via3", ux, uy, ux + w, uy + l, VIA3, MIM_VIA3_SPACE, margin=0.5)
            units.append((snap(ux), snap(uy), snap(ux + w), snap(uy + l)))
    right = left + columns * w + (columns - 1) * MIM_SPACE
    top = y + MIM_MARGIN + rows * l + (rows - 1) * MIM_SPACE
    canvas.box("met4", left, y + MIM_MARGIN, right, top)
    canvas.box("met3", x, y, right + MIM_MARGIN, top + MIM_MARGIN)
    return units, (snap(x), snap(y), snap(right + MIM_MARGIN), snap(top + MIM_MARGIN))


def mim_top_strap(canvas, bank, x_to, y):
    """A met4 strap from the left edge of a bank's top plate to x_to at height y."""
    canvas.hwire("met4", x_to, bank[0] + MIM_TAB + 0.1, y, STRAP)


def mim_bottom_strap(canvas, bank, x_to, y):
    """A met4 strap from x_to to via3 contacts on the bottom plate's tab at height y."""
    x0, x1 = bank[0] + 0.15, bank[0] + 0.75
    canvas.box("met4", x0, y - STRAP / 2, x1, y + STRAP / 2)
    canvas.cuts("via3", x0, y - STRAP / 2, x1, y + STRAP / 2, VIA3, VIA3, margin=0.1)
    canvas.hwire("met4", x_to, x1, y, STRAP)


def via3_landing(canvas, x, y):
    """via3 from a met3 spine at x up to a met4 strap at height y.

    The spine is only 0.07 wider than the cut on each side, so its pad runs on along the
    spine to meet the 0.09 enclosure that via3.5 wants on two opposite edges.
    """
    canvas.box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
    canvas.box("met3", x - SPINE / 2, y - 0.3, x + SPINE / 2, y + 0.3)
    canvas.box("met4", x - 0.5, y - STRAP / 2, x + 0.5, y + STRAP / 2)


# Flanked sense finger, via ladders and single MIM units

VIA1_SPACE = 0.17
STACK_STEP = 0.6
UPPER_PAD = 0.5
MIM_CUT_SPACE = 0.2
MIM_CUT_INSET = 0.3
MIM_TOP_INSET = 0.1
DUMMY_BAR = (0.36, 0.72)


def strip_column(canvas, cx, y, w):
    """Contacts down one source or drain column, li over them, met1 over li."""
    count = max(1, int((w - 0.08 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
    span = count * CONTACT + (count - 1) * CONTACT_SPACE
    bottom = down(y + (w - span) / 2)
    for k in range(count):
        y0 = bottom + k * (CONTACT + CONTACT_SPACE)
        canvas.box("licon", cx - CONTACT / 2, y0, cx + CONTACT / 2, y0 + CONTACT)
    mcons = max(1, int((span + 0.16 + MCON_SPACE) / (CONTACT + MCON_SPACE) + 1e-6))
    mspan = mcons * CONTACT + (mcons - 1) * MCON_SPACE
    mbottom = down(y + (w - mspan) / 2)
    for k in range(mcons):
        y0 = mbottom + k * (CONTACT + MCON_SPACE)
        canvas.box("mcon", cx - CONTACT / 2, y0, cx + CONTACT / 2, y0 + CONTACT)
    canvas.box("li", cx - CONTACT / 2, min(bottom - 0.08, mbottom), cx + CONTACT / 2, max(bottom + span + 0.08, mbottom + mspan))
    canvas.box("met1", cx - DROP / 2, min(mbottom - 0.06, y), cx + DROP / 2, max(mbottom + mspan + 0.06, y + w))


class FlankedFinger:
    """One finger between two dummy gates on its own strip of diffusion.

    Columns from the left: outer dummy side, source, drain, outer dummy side.
    The live gate has its contact straight above the strip. The two dummy
    gates run down to a poly bar under the strip that ends in a pad beyond
    its right end, clear of the live gate's lower end.
    """

    def __init__(self, canvas, x, y, kind, w, l):
        self.w, self.l = w, l
        self.length = 2 * SD + 3 * l + 2 * SD_INNER
        canvas.box("diff", x, y, x + self.length, y + w)

        # Gates
        pitch = l + SD_INNER
        starts = [x + SD + k * pitch for k in range(3)]
        live = starts[1] + l / 2
        runner = y + w + 0.325
        canvas.box("poly", starts[1], y - 0.13, starts[1] + l, runner + 0.135)
        canvas.poly_contact(live, runner)
        canvas.mcon(live, runner, pad=False)
        self.gate = (snap(live), snap(runner))

        bar = (y - DUMMY_BAR[1], y - DUMMY_BAR[0])
        pad_x = x + self.length + 0.45
        for gx in (starts[0], starts[2]):
            canvas.box("poly", gx, bar[0], gx + l, y + w + 0.13)
        canvas.box("poly", starts[0], bar[0], pad_x + 0.165, bar[1])
        pad_y = (bar[0] + bar[1]) / 2
        canvas.poly_contact(pad_x, pad_y)
        canvas.mcon(pad_x, pad_y, pad=False)
        self.dummy_gate = (snap(pad_x), snap(pad_y))

        # Source and drain columns
        centres = [x + SD / 2, starts[0] + l + SD_INNER / 2, starts[1] + l + SD_INNER / 2, x + self.length - SD / 2]
        self.columns = [snap(cx) for cx in centres]
        for cx in self.columns:
            strip_column(canvas, cx, y, w)

        implant = "nsdm" if kind == "n" else "psdm"
        canvas.box(implant, x - 0.125, y - 0.125, x + self.length + 0.125, y + w + 0.125)
        self.bbox = (x, bar[0], pad_x + 0.165, runner + 0.165)


def via1_column(canvas, x, y0, y1):
    """A column of via1 cuts on a met1 drop where it meets a met2 strap."""
    return canvas.cuts("via1", x - VIA1 / 2, y0, x + VIA1 / 2, y1, VIA1, VIA1_SPACE, margin=0.1)


def via3_pad(canvas, x, y):
    half = VIA3 / 2
    canvas.box("via3", x - half, y - half, x + half, y + half)
    for layer in ("met3", "met4"):
        canvas.box(layer, x - UPPER_PAD / 2, y - UPPER_PAD / 2, x + UPPER_PAD / 2, y + UPPER_PAD / 2)


def via_ladder(canvas, x, y, top, step=STACK_STEP):
    """Climb from met1 at (x, y) to met<top>, each via one step right of the one below; return the x of the top via."""
    vias = {1: canvas.via1, 2: canvas.via2, 3: lambda x, y: via3_pad(canvas, x, y)}
    for level in range(1, top):
        if level > 1:
            canvas.hwire(f"met{level}", x - step - 0.1, x + 0.1, y, 0.3 if level == 2 else UPPER_PAD)
        if level == 2:
            canvas.box("met3", x - UPPER_PAD / 2, y - UPPER_PAD / 2, x + UPPER_PAD / 2, y + UPPER_PAD / 2)
        vias[level](x, y)
        x = snap(x + step)
    return snap(x - step)


def mim_unit(canvas, x, y, w, l):
    """One cap_mim_m3_1 top plate with its via3 field and met4; the met3 bottom plate is drawn by the caller."""
    canvas.box("capm", x, y, x + w, y + l)
    canvas.cuts("via3", x, y, x + w, y + l, VIA3, MIM_CUT_SPACE, margin=MIM_CUT_INSET)
    canvas.box("met4", x + MIM_TOP_INSET, y + MIM_TOP_INSET, x + w - MIM_TOP_INSET, y + l - MIM_TOP_INSET)


# MIM unit with a strip top plate

def mim_strip_bank(canvas, x, y, w, l):
    """One w by l capm unit on a met3 bottom plate, as mim_bank draws it, with met4 only in a strip across it.

    Magic counts met4 over met3 inside the unit as wiring on the top plate (about 0.08 fF/um2), so a
    full met4 plate adds about 4% to the unit on its top node. The strip, one row of via3 under it,
    sits where mim_top_strap lands. Returns the bank box and the strip's height.
    """
    left = x + MIM_TAB
    bottom = y + MIM_MARGIN
    canvas.box("capm", left, bottom, left + w, bottom + l)
    right, top = left + w, bottom + l
    bank = (snap(x), snap(y), snap(right + MIM_MARGIN), snap(top + MIM_MARGIN))
    strip = snap(bank[1] + (bank[3] - bank[1]) * 0.7)
    canvas.hwire("met4", left, right, strip, STRAP)
    canvas.cuts("via3", left, strip - VIA3 / 2, right, strip + VIA3 / 2, VIA3, MIM_CUT_SPACE, margin=MIM_CUT_INSET)
    canvas.box("met3", x, y, right + MIM_MARGIN, top + MIM_MARGIN)
    return bank, strip


# res_generic_po strips and single centred fingers

LAYERS.update({"polyshort": (66, 15)})

POLY_HEAD = 0.75
POLY_HEAD_CUTS = 2


class PolyStrip:
    """A straight res_generic_po strip running along y, with a contacted poly head at each end.

    Only the body carries the poly.short marker, so the extracted length is l exactly.
    """

    def __init__(self, canvas, x, y, w, l):
        self.x, self.y, self.w, self.l = x, y, w, l
        self.height = l + 2 * POLY_HEAD
        top = y + self.height
        canvas.box("poly", x, y, x + w, top)
        canvas.box("polyshort", x, y + POLY_HEAD, x + w, y + POLY_HEAD + l)
        cx = x + w / 2
        span = POLY_HEAD_CUTS * CONTACT + (POLY_HEAD_CUTS - 1) * CONTACT_SPACE
        self.ends = []
        for y0 in (y, top - POLY_HEAD):
            centre = y0 + POLY_HEAD / 2
            bottom = down(centre - span / 2)
            for k in range(POLY_HEAD_CUTS):
                cy = bottom + k * (CONTACT + CONTACT_SPACE)
                canvas.box("licon", cx - CONTACT / 2, cy, cx + CONTACT / 2, cy + CONTACT)
            canvas.box("npc", cx - CONTACT / 2 - 0.1, bottom - 0.1, cx + CONTACT / 2 + 0.1, bottom + span + 0.1)
            canvas.box("li", x, y0, x + w, y0 + POLY_HEAD)
            canvas.cuts("mcon", x, y0, x + w, y0 + POLY_HEAD, CONTACT, MCON_SPACE, margin=0.08)
            canvas.box("met1", x + 0.03, y0 + 0.03, x + w - 0.03, y0 + POLY_HEAD - 0.03)
            self.ends.append((snap(cx), snap(centre)))

    @property
    def bottom(self):
        return self.ends[0]

    @property
    def top(self):
        return self.ends[1]


class CentredFinger:
    """One finger with its gate contact straight above the strip, so the device is its own mirror image.

    Columns from the left: first, second.
    """

    def __init__(self, canvas, x, y, kind, w, l, lvt=False):
        self.w, self.l = w, l
        self.length = 2 * SD + l
        canvas.box("diff", x, y, x + self.length, y + w)
        gx = x + SD + l / 2
        runner = y + w + 0.325
        canvas.box("poly", gx - l / 2, y - 0.13, gx + l / 2, runner)
        canvas.poly_contact(gx, runner)
        canvas.mcon(gx, runner, pad=False)
        self.gate = (snap(gx), snap(runner))
        self.columns = [snap(x + SD / 2), snap(x + self.length - SD / 2)]
        for cx in self.columns:
            strip_column(canvas, cx, y, w)
        implant = "nsdm" if kind == "n" else "psdm"
        canvas.box(implant, x - 0.125, y - 0.125, x + self.length + 0.125, y + w + 0.125)
        if lvt:
            canvas.box("lvtn", x - 0.18 + SD, y - 0.18, x + self.length - SD + 0.18, y + w + 0.18)
        self.bbox = (x, y, x + self.length, runner + 0.165)


# Strips of fingers and strings of resistors from placement tables

def columns_of(strip, rail, mos, dummy=None):
    """Model, finger width, length, gate net and the net of every column of one strip.

    A strip lists (device, fingers) pairs from mos, whose entries read model, total width,
    length, fingers, drain, gate, source and bulk. A strip that starts with a dummy of dummy
    has every column and its gate on rail.
    """
    first = strip[0][0]
    if dummy and first in dummy:
        model, finger, l = dummy[first]
        fingers = sum(count for _, count in strip)
        return model, finger, l, rail, [rail] * (fingers + 1)

    model, width, l, fingers, _, gate, source, _ = mos[first]
    finger = width / fingers
    columns = [source]
    for name, count in strip:
        m, width, length, total, drain, g, source, _ = mos[name]
        if (m, width / total, length, g) != (model, finger, l, gate):
            raise ValueError(f"{name} cannot share a strip with {first}")
        if columns[-1] not in (source, drain):
            raise ValueError(f"{name} does not meet the column before it")
        other = {source: drain, drain: source}
        for _ in range(count):
            columns.append(other[columns[-1]])
    return model, snap(finger), l, gate, columns


def track_order(nets, order):
    """The nets in the order of a channel's tracks, those the table does not name last"""
    known = [net for net in order if net in nets]
    return known + sorted(net for net in nets if net not in order)


def gather_channel(canvas, y, drops, order, extra=(), pitch=0.5):
    """A channel at y in the given track order with every (net, x, y_from) drop run up into it."""
    channel = Channel(canvas, y, track_order({net for net, _, _ in drops} | set(extra), order), pitch=pitch)
    for drop in drops:
        channel.drop(*drop)
    return channel


def strip_row(canvas, x, y, row, rail, skip, columns_of, gap):
    """Draw one row of strips from x; return its drops, right edge and top.

    columns_of(strip, rail) gives the strip's model, finger, length, gate and columns.
    """
    drops = []
    top = y
    for strip in row:
        model, w, l, gate, columns = columns_of(strip, rail)
        mos = Mos(canvas, x, y, model[0], w, l, fingers=len(columns) - 1, lvt=model.endswith("lvt"))
        drops += [(net, cx, y + w) for cx, net in zip(mos.columns, columns) if net not in skip]
        drops.append((gate, *mos.gate))
        x = mos.bbox[2] + gap
        top = max(top, mos.bbox[3] + 0.02)
    return drops, x - gap, top


def resistor_string(canvas, x, y, segments, outer, gap):
    """Draw res_high_po strips from (x, y) under one set of markers and join neighbours in met1.

    segments are (name, w, l, a, b) from left to right, a dummy named "dummy". Both ends of
    every inner node are put on one side by following the chain, so a node that joins two
    neighbours needs only a short met1 link. Returns the other ends as {"top": drops,
    "bottom": drops} of (net, x, y), the right edge and the top.
    """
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
        cursor += w + gap
    right = cursor - gap
    top = y + max(strip.height for strip in strips)
    resistor_markers(canvas, x, y, right, top)

    # Gather the ends of every net on each side
    points = {"top": {}, "bottom": {}}
    for index, ((name, w, l, a, b), sides, strip) in enumerate(zip(segments, ends, strips)):
        for net, s in zip((a, b), sides):
            points[s].setdefault(net, []).append((index, strip.top if s == "top" else strip.bottom))

    # Join neighbours in met1 and leave every other end for a channel
    drops = {"top": [], "bottom": []}
    for s, nets in points.items():
        for net, found in nets.items():
            if net not in outer and len(found) == 2 and abs(found[0][0] - found[1][0]) == 1:
                (_, (x0, y0)), (_, (x1, _)) = found
                canvas.hwire("met1", x0, x1, y0, 0.5)
            else:
                drops[s] += [(net, px, py) for _, (px, py) in found]
    return drops, right, top


def corridor_spines(canvas, channels, nets, corridor, pitch):
    """Give each net a met3 spine in the corridor from x = corridor, joined to every channel it reaches.

    Finishes the channels and returns each spine as net: (x, height of its first track).
    """
    spines = {}
    for k, net in enumerate(nets):
        x = snap(corridor + (k + 0.5) * pitch)
        holders = [channel for channel in channels if channel.reach.get(net)]
        if not holders:
            raise ValueError(f"net {net} reaches no channel")
        for channel in holders:
            channel.touch(net, x)
        spine(canvas, x, [channel.tracks[net] for channel in holders])
        spines[net] = (x, holders[0].tracks[net])
    for channel in channels:
        channel.finish()
    return spines


def strap_mims(canvas, straps, spines):
    """Run each MIM plate's (net, height, plate, bank) strap from its net's spine in met4."""
    for net, height, plate, bank in straps:
        x, y_track = spines[net]
        low, high = sorted((height, y_track))
        canvas.vwire("met3", x, low, high, SPINE)
        via3_landing(canvas, x, height)
        if plate == "top":
            mim_top_strap(canvas, bank, x - 0.5, height)
        else:
            mim_bottom_strap(canvas, bank, x - 0.5, height)


def label_nets(canvas, nets, spines, channels):
    """Label each net in met2 on its spine, or else where it first meets a channel's track."""
    for net in nets:
        if net in spines:
            canvas.label("met2", net, *spines[net])
            continue
        holder = next((channel for channel in channels if channel.reach.get(net)), None)
        if holder is None:
            raise ValueError(f"net {net} reaches no track")
        canvas.label("met2", net, min(holder.reach[net]) + 0.05, holder.tracks[net])


def to_origin(cell):
    """Move the cell's lower left corner to the origin and return the cell."""
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    return cell


def write_leaf(draw, folder):
    """Draw one leaf into a layout of its own and write it as folder/{cell}.gds; return the layout and the cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell.name}.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name}: wrote {path} ({box.width():.1f} x {box.height():.1f} um)")
    return layout, cell


def table_segments(names, table, dummy):
    """Resistor segments for resistor_string from a left-to-right list of table names, "dummy" for a dummy strip."""
    return [("dummy", *dummy, "vss", "vss") if name == "dummy" else (name, *table[name]) for name in names]


def string_channels(canvas, x, y, segments, outer, gap, order):
    """Draw a resistor string with a channel under it and one over it; return the channels, right edge and top."""
    drops, right, top = resistor_string(canvas, x, y, segments, outer, gap)
    below = track_order({net for net, _, _ in drops["bottom"]}, order)
    channels = [gather_channel(canvas, y - 0.8 - (len(below) - 1) * 0.5 - 0.3, drops["bottom"], order),
                gather_channel(canvas, top + 0.8, drops["top"], order)]
    return channels, right, top


def centred_ring_right(x, right):
    """Widen a ring from x until its row of tap contacts is centred with room at both ends.

    tap_ring centres its contacts along the top and bottom, and some widths leave the
    end contacts 0.115 from the end of the tap, under the 0.12 of licon.7.
    """
    pitch = 0.34
    count = math.ceil((right - x + 0.14) / pitch - 1e-6)
    return snap(x + count * pitch - 0.14)


def ring_block(canvas, x, y, kind, rail, rows, skip, columns_of_strip, order, gap=0.4, margin=0.6, widen=None):
    """Draw rows of strips in a guard ring whose inner corner is (x, y), with a channel over each row.

    The ring is closed over the last row and tied to rail from the channel above it.
    widen(x, right) may move the ring's right edge out. Returns the channels and the ring's box.
    """
    channels = []
    cursor = y + margin
    right = x
    for row in rows[:-1]:
        drops, edge, top = strip_row(canvas, x + margin, cursor, row, rail, skip, columns_of_strip, gap)
        right = max(right, edge)
        channels.append(gather_channel(canvas, top + 0.3, drops, order))
        cursor = channels[-1].top + 0.5
    drops, edge, top = strip_row(canvas, x + margin, cursor, rows[-1], rail, skip, columns_of_strip, gap)
    right = max(right, edge) + 0.4
    ring = tap_ring(canvas, x, y, widen(x, right) if widen else right, top + 0.45, kind)
    channels.append(gather_channel(canvas, ring[3] + 0.585, drops, order, [rail]))
    tie = x + 0.2
    canvas.mcon(tie, ring[3], pad=False)
    channels[-1].drop(rail, tie, ring[3])
    return channels, ring


def shared_nets(channels):
    """The nets that reach more than one of the channels, which need a spine to join them"""
    held = {}
    for channel in channels:
        for net in channel.tracks:
            if channel.reach.get(net):
                held[net] = held.get(net, 0) + 1
    return {net for net, count in held.items() if count > 1}
