"""SKY130 device shapes for the reference core"""

import math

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
            self._column(canvas, snap(cx), y, w)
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

    def _column(self, canvas, cx, y, w):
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
    """Contacts, li and met1 down one source or drain column, as Mos draws them."""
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
