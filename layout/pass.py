"""Pass device layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (CONTACT, DROP, MCON_SPACE, STACK_STEP, VIA1, VIA1_SPACE, Canvas, Channel,  # noqa: E402
                     FlankedFinger, Mos, Resistor, mim_unit, resistor_markers, snap, tap_ring,
                     via1_column, via_ladder, write_leaf)

# Pass device: model, finger width, length, fingers, rows
PASS = ("pfet_01v8", 10, 0.2, 160, 5)

# Sense finger with its dummies, in the middle row
SENSE = ("pfet_01v8", 10, 0.2)

# Other transistors: model, total width, length, fingers, drain, gate, source, bulk
MOS = {
    "xmcs": ("pfet_01v8_lvt", 30, 0.5, 3, "isns", "cg", "sd", "sd"),
    "xmcr": ("pfet_01v8_lvt", 4, 0.5, 1, "cg", "cg", "vout", "vout"),
    "xmbi1": ("pfet_01v8", 1, 0.15, 1, "retb", "reti", "vin", "vin"),
    "xmbi2": ("nfet_01v8", 0.5, 0.15, 1, "retb", "reti", "vss", "vss"),
    "xmbs": ("nfet_01v8", 2, 0.15, 1, "bls", "retb", "vss", "vss"),
}

# Resistor strips from left to right (res_high_po): width, length, top node, bottom node
RES = {
    "dummy": (0.35, 52.4, "vss", "vss"),
    "xrbot": (0.35, 52.4, "dbot", "vss"),
    "xrtop": (0.35, 52.8, "dtop", "vsns"),
    "xrbl": (0.35, 52.4, "cg", "bls"),
}
DIVIDER = ["dummy", "xrbot", "xrtop", "xrbl", "dummy"]

# Feedforward capacitors: unit width and length, columns, rows
CAP = (32, 32, 2, 2)
CAP_GAP = 2.0

# Source and drain straps. The kit allows 2.8 mA/um in met1 and in met2 at Tj 90 C
# (DCCURRENTDENSITY AVERAGE in the sky130 tech LEF), so the trunks that gather the
# whole 30 mA carry it in 6 um of met1 and 6 um of met2 together (12 um, 33.6 mA).
# Each row carries its share in two met2 straps per net, 4.4 um (12.3 mA).
LOAD_MA = 30.0
DENSITY_MA_PER_UM = 2.8
TRUNK = 6.0
STRAPS = ["vin", "vout", "vin", "vout"]
STRAP_GAP = 0.4

ROW_GAP = 2.4
GATE_PAD = 0.45
SENSE_GAP = 1.2
RING_SIDE = 1.2
RING_BOTTOM = 1.0
RING_TOP = 1.6
TOP_BAR = 1.0
SD_DROP = 1.3

PORTS = ["vin", "vss", "gate", "vout", "vsns", "dtop", "dbot", "isns", "reti"]
PROBED = ["sd", "cg"]


def check_tables():
    model, finger, l, fingers, rows = PASS
    if fingers % rows:
        raise ValueError(f"{fingers} fingers do not fill {rows} equal rows")
    if rows % 2 == 0:
        raise ValueError("the sense finger needs a middle row")
    if 2 * TRUNK * DENSITY_MA_PER_UM < LOAD_MA:
        raise ValueError(f"trunks of {TRUNK} um carry less than {LOAD_MA} mA")
    strap = (finger - (len(STRAPS) - 1) * STRAP_GAP) / len(STRAPS)
    if STRAPS.count("vin") * strap * DENSITY_MA_PER_UM < LOAD_MA / rows:
        raise ValueError("row straps are too narrow for their share of the load")


def fitted(x0, x1):
    """Widen a ring to x1 or a little more, so the contacts along its long sides end at least 0.12 um inside the tap (licon.7)."""
    pitch = CONTACT + 0.17
    x1 = snap(x1)
    while (x1 - x0 + 2 * CONTACT - 0.2 - CONTACT + 1e-6) % pitch < 0.045:
        x1 = snap(x1 + 0.05)
    return x1


def gate_feed(c, x, runner, bar_to):
    """A second gate contact at x, joined to a row's poly bar, which runs to bar_to."""
    c.box("poly", min(x - 0.165, bar_to), runner - 0.195, max(x + 0.165, bar_to), runner + 0.165)
    c.poly_contact(x, runner)
    c.mcon(x, runner, pad=False)


def draw_pass(c):
    """Draw the pass rows and the sense finger in one VIN well; return the points later routes need."""
    model, finger, l, fingers, rows = PASS
    per_row = fingers // rows
    middle = rows // 2
    pitch = finger + ROW_GAP
    strap = (finger - (len(STRAPS) - 1) * STRAP_GAP) / len(STRAPS)

    # Draw the rows, each gate bar fed from both ends
    strips = []
    for row in range(rows):
        y = row * pitch
        mos = Mos(c, 0, y, model[0], finger, l, fingers=per_row)
        gate_feed(c, -GATE_PAD, mos.gate[1], mos.gates[0])
        strips.append(mos)
    x_end = strips[0].x + strips[0].length
    left_gate, right_gate = -GATE_PAD, strips[0].gate[0]

    # Place the sense finger beside the middle row, on its own diffusion
    y_mid = middle * pitch
    s_model, s_finger, s_l = SENSE
    sense = FlankedFinger(c, x_end + SENSE_GAP, y_mid, s_model[0], s_finger, s_l)
    c.hwire("met1", right_gate, sense.gate[0], sense.gate[1], 0.32)
    outer = sense.columns[3]
    c.vwire("met1", outer, sense.dummy_gate[1] - 0.16, y_mid + 0.1, DROP)
    c.hwire("met1", outer, sense.dummy_gate[0], sense.dummy_gate[1], 0.32)

    # Take the sense drain down to met3
    drain = sense.columns[2]
    sd_y = snap(y_mid - SD_DROP)
    c.vwire("met1", drain, sd_y - 0.16, y_mid + 0.1, DROP)
    sd_x = via_ladder(c, drain, sd_y, 3)
    c.label("met1", "sd", drain, y_mid - 0.5)

    # Ring the well on VIN
    ring_x0, ring_x1 = -RING_SIDE, sense.bbox[2] + RING_SIDE
    ring_y0, ring_y1 = -RING_BOTTOM, (rows - 1) * pitch + finger + RING_TOP
    ring = tap_ring(c, ring_x0, ring_y0, fitted(ring_x0, ring_x1), ring_y1, "n")

    # Run gate trunks at both ends of the rows and join them above the top row
    top_bar = snap((rows - 1) * pitch + finger + TOP_BAR)
    for x in (left_gate, right_gate):
        c.vwire("met1", x, strips[0].gate[1] - 0.16, top_bar + 0.15, DROP)
    c.hwire("met1", left_gate - DROP / 2, right_gate + DROP / 2, top_bar, 0.3)
    c.label("met1", "gate", (left_gate + right_gate) / 2, top_bar)

    # Lay the source and drain trunks in met1 and met2 over the ring sides
    vin_x = (ring_x0 - TRUNK + 0.25, -GATE_PAD - 0.5)
    vout_x = (sense.dummy_gate[0] + 0.55, sense.dummy_gate[0] + 0.55 + TRUNK)
    trunk_y = (ring[1] - CONTACT / 2, ring[3] + CONTACT / 2)
    for x0, x1 in (vin_x, vout_x):
        c.box("met1", x0, trunk_y[0], x1, trunk_y[1])
        c.box("met2", x0, trunk_y[0], x1, trunk_y[1])
        c.cuts("via1", x0, trunk_y[0], x1, trunk_y[1], VIA1, VIA1_SPACE, margin=0.1)
    c.cuts("mcon", ring[0] - CONTACT / 2, ring_y0 + 0.2, ring[0] + CONTACT / 2, ring_y1 - 0.2, CONTACT, MCON_SPACE)
    c.label("met2", "vin", (vin_x[0] + vin_x[1]) / 2, (trunk_y[0] + trunk_y[1]) / 2)
    c.label("met2", "vout", (vout_x[0] + vout_x[1]) / 2, (trunk_y[0] + trunk_y[1]) / 2)

    # Strap every row, meeting the met1 drops through via1 columns
    for row, mos in enumerate(strips):
        y = row * pitch
        columns = {"vin": list(mos.source), "vout": list(mos.drain)}
        if row == middle:
            columns["vin"] += [sense.columns[k] for k in (0, 1, 3)]
        for k, net in enumerate(STRAPS):
            y0 = y + k * (strap + STRAP_GAP)
            y1 = y0 + strap
            if net == "vin":
                c.box("met2", vin_x[0], y0, max(columns["vin"]) + 0.2, y1)
            else:
                c.box("met2", min(columns["vout"]) - 0.2, y0, vout_x[1], y1)
            for cx in columns[net]:
                via1_column(c, cx, y0, y1)

    return {"sd": (sd_x, sd_y), "vin_x": vin_x, "vout_x": vout_x, "ring": ring, "y_mid": y_mid,
            "right": vout_x[1], "top": ring[3] + CONTACT / 2}


def mos_entry(name):
    model, width, l, fingers, drain, gate, source, bulk = MOS[name]
    return model, width / fingers, l, fingers


def ring_tie(c, x, y_from, ring_y):
    """Run a source column down to its ring and contact the ring there."""
    c.vwire("met1", x, ring_y - 0.16, y_from, DROP)
    c.mcon(x, ring_y, pad=False)


def draw_cascodes(c, x, sd, vout_x):
    """xmcs and xmcr, each in its own well tied to its source; return the cg point at the top."""
    sd_x, sd_y = sd

    # Place the sense cascode with its source bar level with the sense drain
    model, finger, l, fingers = mos_entry("xmcs")
    y = snap(sd_y + 0.6)
    cs = Mos(c, x + 0.8, y, "p", finger, l, fingers=fingers, lvt=model.endswith("lvt"))
    ring = tap_ring(c, x, y - 1.0, fitted(x, cs.gate[0] + 0.8), y + finger + RING_TOP, "n")
    bar = snap(y - 0.6)
    for cx in cs.source:
        c.vwire("met1", cx, bar - 0.15, y + 0.1, DROP)
    c.hwire("met1", cs.source[0] - DROP / 2, cs.source[-1] + DROP / 2, bar, 0.3)
    ring_tie(c, cs.source[-1], bar, ring[1])
    land = snap(cs.source[0] - 2 * STACK_STEP)
    c.hwire("met3", sd_x, land + STACK_STEP, sd_y, 0.5)
    via_ladder(c, land, sd_y, 3)
    c.hwire("met1", land - 0.13, cs.source[0], bar, 0.3)
    if bar != sd_y:
        raise ValueError("the sense drain does not meet the cascode source bar")

    isns = snap(y + finger + 1.0)
    for cx in cs.drain:
        c.vwire("met1", cx, y + finger - 0.1, isns + 0.15, DROP)
    c.hwire("met1", cs.drain[0] - DROP / 2, cs.drain[-1] + DROP / 2, isns, 0.3)
    c.label("met1", "isns", (cs.drain[0] + cs.drain[-1]) / 2, isns)

    # Place the diode-connected replica above, fed from the VOUT trunk
    model, finger, l, fingers = mos_entry("xmcr")
    y = snap(ring[3] + 3.2)
    cr = Mos(c, x + 0.8, y, "p", finger, l, fingers=fingers, lvt=model.endswith("lvt"))
    cr_ring = tap_ring(c, x, y - 1.0, fitted(x, cr.gate[0] + 0.8), y + finger + RING_TOP, "n")
    ring_tie(c, cr.source[0], y + 0.1, cr_ring[1])
    c.vwire("met1", cr.drain[0], y + finger - 0.1, cr.gate[1] + 0.16, DROP)
    c.hwire("met1", cr.drain[0], cr.gate[0], cr.gate[1], 0.32)
    feed = snap(y + finger / 2)
    c.hwire("met2", vout_x[0] + 1.0, cr.source[0] + 0.16, feed, 0.3)
    c.via1(cr.source[0], feed)

    # Join the two gates in met2
    c.via1(*cs.gate)
    c.via1(*cr.gate)
    c.vwire("met2", cs.gate[0], cs.gate[1] - 0.15, cr.gate[1] + 0.15, 0.3)
    c.hwire("met2", cr.gate[0] - 0.16, cs.gate[0] + 0.15, cr.gate[1], 0.3)
    c.label("met2", "cg", cs.gate[0], (cs.gate[1] + cr.gate[1]) / 2)
    return cs.gate[0], cr.gate[1], max(ring[2], cr_ring[2]) + 0.5


def draw_divider(c, x, y):
    """Resistor strips with a dummy at each end; return the strips, the right edge and the top."""
    strips = []
    cursor = x
    for name in DIVIDER:
        w, l, _, _ = RES[name]
        strips.append(Resistor(c, cursor, y, w, l))
        cursor += w + 0.4
    right = cursor - 0.4
    top = y + max(strip.height for strip in strips)
    resistor_markers(c, x, y, right, top)
    return strips, right, top


def draw(layout):
    """Create the cell pass in layout and return it."""
    check_tables()
    c = Canvas(layout, "pass")
    points = draw_pass(c)

    # Place the cascodes right of the well
    x_c = snap(points["right"] + 2.0)
    cg_x, cg_y, x_r = draw_cascodes(c, x_c, points["sd"], points["vout_x"])

    # Draw the divider and bleed strips further right
    x_r = snap(x_r + 2.0)
    y_b = 0.0
    y_r = snap(y_b + max(mos_entry(name)[1] for name in ("xmbi2", "xmbs")) + 6.0)
    strips, res_right, res_top = draw_divider(c, x_r, y_r)
    names = dict(zip(DIVIDER, strips))
    top_ends = [strip.top for strip in strips]
    bottom_ends = [strip.bottom for strip in strips]
    head_low = y_r + min(strip.height for strip in strips) - 1.9

    # Route cg from the cascode gates to the bleed resistor
    cg_end = names["xrbl"].top
    c.vwire("met2", cg_x, cg_y, head_low + 0.15, 0.3)
    c.hwire("met2", cg_x - 0.15, cg_end[0] + 0.16, head_low, 0.3)
    c.via1(cg_end[0], head_low)

    # Label the divider heads
    c.label("met1", "dbot", *names["xrbot"].top)
    c.label("met1", "dtop", *names["xrtop"].top)
    c.label("met1", "vsns", *names["xrtop"].bottom)

    # Place the bleed inverter and switch in the corner below the strips
    bleed = {}
    nx = x_r + 0.5
    for name in ("xmbi2", "xmbs"):
        model, finger, l, fingers = mos_entry(name)
        bleed[name] = Mos(c, nx, y_b, model[0], finger, l, fingers=fingers)
        nx = bleed[name].bbox[2] + 0.8
    p_ring = tap_ring(c, x_r - 0.2, y_b - 0.8, fitted(x_r - 0.2, max(nx - 0.4, res_right + 1.0)),
                    y_b + max(mos.w for mos in bleed.values()) + 1.4, "p")
    model, finger, l, fingers = mos_entry("xmbi1")
    px = snap(x_r - 4.5)
    inv_p = Mos(c, px, y_b, model[0], finger, l, fingers=fingers)
    n_ring = tap_ring(c, px - 0.6, y_b - 0.8, fitted(px - 0.6, inv_p.gate[0] + 0.6), y_b + finger + 1.2, "n")

    # Tie the nfet sources to the ring
    for name in ("xmbi2", "xmbs"):
        ring_tie(c, bleed[name].source[0], y_b + 0.1, p_ring[1])

    # Join reti to both inverter gates
    reti_y = inv_p.gate[1]
    c.via1(*inv_p.gate)
    c.via1(*bleed["xmbi2"].gate)
    c.hwire("met2", inv_p.gate[0] - 0.16, bleed["xmbi2"].gate[0] + 0.15, reti_y, 0.3)
    c.vwire("met2", bleed["xmbi2"].gate[0], bleed["xmbi2"].gate[1] - 0.15, reti_y + 0.15, 0.3)
    c.label("met2", "reti", inv_p.gate[0], reti_y)

    # Gather retb from both drains to the switch gate
    retb_y = snap(y_b - 0.4)
    for mos in (inv_p, bleed["xmbi2"]):
        c.vwire("met1", mos.drain[0], retb_y - 0.16, y_b + 0.1, DROP)
        c.via1(mos.drain[0], retb_y)
    switch = bleed["xmbs"]
    c.via1(*switch.gate)
    c.hwire("met2", inv_p.drain[0] - 0.16, switch.gate[0] + 0.15, retb_y, 0.3)
    c.vwire("met2", switch.gate[0], retb_y - 0.15, switch.gate[1] + 0.15, 0.3)

    # Bring bls down from the bleed resistor to the switch drain
    bls = names["xrbl"].bottom
    jog = snap(y_b + switch.w + 1.0)
    c.vwire("met1", bls[0], jog - 0.15, bls[1], DROP)
    c.hwire("met1", bls[0] - DROP / 2, switch.drain[0] + DROP / 2, jog, 0.3)
    c.vwire("met1", switch.drain[0], y_b + switch.w - 0.1, jog + 0.15, DROP)

    # Tie the divider's foot and the dummies' tops to a VSS track on the p ring
    vss = Channel(c, y_r - 1.6, ["vss"])
    c.hwire("met1", bottom_ends[0][0], bottom_ends[1][0], bottom_ends[0][1], 0.5)
    for end in (bottom_ends[1], bottom_ends[-1]):
        vss.drop("vss", *end)
    left_tie = snap(x_r - 0.8)
    c.hwire("met1", left_tie - DROP / 2, top_ends[0][0], top_ends[0][1], 0.5)
    vss.drop("vss", left_tie, top_ends[0][1])
    right_tie = p_ring[2]
    c.hwire("met1", top_ends[-1][0], right_tie + DROP / 2, top_ends[-1][1], 0.5)
    c.vwire("met1", right_tie, p_ring[3], top_ends[-1][1], DROP)
    c.mcon(right_tie, p_ring[3], pad=False)
    vss.drop("vss", right_tie, p_ring[3])
    vss.finish()
    c.label("met2", "vss", (left_tie + right_tie) / 2, vss.tracks["vss"])

    # Feed VIN to the inverter pfet and its well in met3 under the pass well
    vin_y = snap(points["ring"][1] - 2.0)
    ring_tie(c, inv_p.source[0], y_b + 0.1, n_ring[1])
    c.vwire("met1", inv_p.source[0], vin_y - 0.16, n_ring[1], DROP)
    vin_land = via_ladder(c, snap(inv_p.source[0] - 2 * STACK_STEP), vin_y, 3)
    c.hwire("met1", snap(inv_p.source[0] - 2 * STACK_STEP) - 0.13, inv_p.source[0], vin_y, 0.32)
    trunk = points["vin_x"]
    c.box("met2", trunk[0], vin_y - 0.15, trunk[1], points["ring"][1])
    c.via2(trunk[1] - 0.5, vin_y)
    c.hwire("met3", trunk[1] - 0.5, vin_land, vin_y, 0.5)

    # Stack the feedforward capacitors on top, the VSNS riser in the gap between columns
    w, l, columns, rows = CAP
    vsns = names["xrtop"].bottom
    riser = via_ladder(c, vsns[0], vsns[1], 4)
    cap_x = snap(riser - w - CAP_GAP / 2)
    cap_y = snap(max(res_top, points["top"]) + 4.0)
    c.box("met3", cap_x - 0.5, cap_y - 0.5, cap_x + columns * w + (columns - 1) * CAP_GAP + 0.5,
          cap_y + rows * l + (rows - 1) * CAP_GAP + 0.5)
    for i in range(columns):
        for j in range(rows):
            mim_unit(c, cap_x + i * (w + CAP_GAP), cap_y + j * (l + CAP_GAP), w, l)
    span_x = columns * w + (columns - 1) * CAP_GAP
    span_y = rows * l + (rows - 1) * CAP_GAP
    for j in range(rows):
        c.box("met4", cap_x + w - 0.5, cap_y + j * (l + CAP_GAP) + l / 2 - 1, cap_x + w + CAP_GAP + 0.5, cap_y + j * (l + CAP_GAP) + l / 2 + 1)
    c.vwire("met4", riser, vsns[1] - 0.25, cap_y + span_y - 1.0, 1.0)

    # Lift dtop to the shared bottom plate
    dtop = names["xrtop"].top
    dtop_y = snap(dtop[1] + 0.7)
    dtop_land = via_ladder(c, dtop[0], dtop_y, 3)
    c.vwire("met3", dtop_land, dtop_y, cap_y, 0.5)

    # Check that every port and probed net has a label
    labels = set()
    for key, index in c.index.items():
        if key.endswith("_label"):
            labels |= {shape.text_string for shape in c.cell.shapes(index).each() if shape.is_text()}
    missing = [net for net in PORTS + PROBED if net not in labels]
    if missing:
        raise ValueError(f"no label on {', '.join(missing)}")

    box = c.cell.bbox()
    c.cell.transform(db.Trans(-box.left, -box.bottom))
    return c.cell


if __name__ == "__main__":
    write_leaf(draw, str(Path(__file__).resolve().parent.parent / "build" / "layout"))
