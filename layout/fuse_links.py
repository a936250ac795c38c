"""Fuse links layout"""

import os
import sys

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CONTACT, CONTACT_SPACE, LAYERS, MCON_SPACE, Canvas, snap)  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Links from left to right: name, port. Each runs from its vin head at the top to its port head.
LINKS = [("xl5", "f5"), ("xl4", "f4"), ("xl3", "f3"), ("xl2", "f2"), ("xl1", "f1"), ("xl0", "f0")]

# Neck (res_generic_po under the poly.short marker): width, length
NECK = (0.5, 1.35)

# Nothing but the link's own poly and marker lies within this distance of the neck,
# so no metal, contact or implant edge hinders the blow or takes up its heat.
KEEP_OUT = 1.0

# Heads: width, licon columns and rows. One poly contact is about 152 ohm.
HEAD_WIDTH = 4.6
HEAD_CUTS = (12, 5)
CONTACT_OHM = 152.0
MIN_CUTS = 16

# Head resistance from the drawn poly and cuts: the kit's typical poly sheet, and the grid
# and length of neck over which the field is solved
SHEET_OHM = 48.2
GRID = 0.01
NECK_PIECE = 0.5

# The program current reaches 12 mA. The kit allows 2.8 mA/um of met1 and 0.36 mA a mcon
# (DCCURRENTDENSITY AVERAGE in the sky130 tech LEF).
PROGRAM_MA = 12.0
MET1_MA_PER_UM = 2.8
MCON_MA = 0.36

PITCH = 5.6
NPC_MARGIN = 0.1
POLY_MARGIN = 0.17
BUS = 4.6

HEADS_FILE = "fuse_links_heads.spice"


def field():
    """Width and height of one head's licon array"""
    columns, rows = HEAD_CUTS
    pitch = CONTACT + CONTACT_SPACE
    return columns * pitch - CONTACT_SPACE, rows * pitch - CONTACT_SPACE


def check_tables():
    width, height = field()
    columns, rows = HEAD_CUTS
    if columns * rows < MIN_CUTS:
        raise ValueError(f"a head of {columns * rows} contacts adds more than {CONTACT_OHM / MIN_CUTS:.1f} ohm")
    if width + 2 * POLY_MARGIN > HEAD_WIDTH:
        raise ValueError(f"{columns} contact columns do not fit a head {HEAD_WIDTH} um wide")
    if min(HEAD_WIDTH, BUS) * MET1_MA_PER_UM < PROGRAM_MA:
        raise ValueError(f"head metal {min(HEAD_WIDTH, BUS)} um wide carries less than {PROGRAM_MA} mA")
    mcons = int((width + MCON_SPACE) / (CONTACT + MCON_SPACE)) * int((height + MCON_SPACE) / (CONTACT + MCON_SPACE))
    if mcons * MCON_MA < PROGRAM_MA:
        raise ValueError(f"{mcons} mcons a head carry less than {PROGRAM_MA} mA")
    if PITCH - HEAD_WIDTH < 0.5 or PITCH / 2 - NECK[0] / 2 < KEEP_OUT:
        raise ValueError("the links are too close together")


def draw_head(canvas, cx, edge, direction):
    """Draw a head from the neck's end at height edge, away from it in direction (+1 up, -1 down).

    Returns the box of the head's contact field.
    """
    width, height = field()
    start = edge + direction * (KEEP_OUT + NPC_MARGIN)
    end = start + direction * height
    low, high = sorted((start, end))
    x0 = cx - width / 2
    length = KEEP_OUT + NPC_MARGIN + height + POLY_MARGIN
    canvas.box("poly", cx - HEAD_WIDTH / 2, edge, cx + HEAD_WIDTH / 2, edge + direction * length)
    canvas.cuts("licon", x0, low, x0 + width, high, CONTACT, CONTACT_SPACE)
    canvas.box("npc", x0 - NPC_MARGIN, low - NPC_MARGIN, x0 + width + NPC_MARGIN, high + NPC_MARGIN)
    canvas.box("li", x0 - 0.08, low - 0.08, x0 + width + 0.08, high + 0.08)
    canvas.cuts("mcon", x0, low, x0 + width, high, CONTACT, MCON_SPACE)
    return (snap(x0), snap(low), snap(x0 + width), snap(high))


def draw(layout):
    """Create the cell fuse_links in layout and return it."""
    check_tables()
    canvas = Canvas(layout, "fuse_links")
    w, l = NECK
    necks = []
    heads = []

    # Draw each neck between its two heads
    for k, (_, port) in enumerate(LINKS):
        cx = snap(k * PITCH)
        canvas.box("poly", cx - w / 2, 0, cx + w / 2, l)
        canvas.box("polyshort", cx - w / 2, 0, cx + w / 2, l)
        necks.append((cx - w / 2, 0, cx + w / 2, l))
        lower = draw_head(canvas, cx, 0, -1)
        upper = draw_head(canvas, cx, l, 1)
        heads.append(upper)

        # Cover the port head in met1 out to the block's lower edge
        bottom = lower[1] - POLY_MARGIN
        canvas.box("met1", cx - HEAD_WIDTH / 2, bottom, cx + HEAD_WIDTH / 2, lower[3] + 0.06)
        canvas.label("met1", port, cx, (lower[1] + lower[3]) / 2)

    # Join the vin heads in one met1 bus
    top = heads[0][1] + BUS
    canvas.box("met1", -HEAD_WIDTH / 2, heads[0][1] - 0.06, (len(LINKS) - 1) * PITCH + HEAD_WIDTH / 2, top)
    canvas.label("met1", "vin", (len(LINKS) - 1) * PITCH / 2, (heads[0][1] + top) / 2)

    # Check the keep-out from the drawing
    cell = canvas.cell
    keep = db.Region()
    for box in necks:
        keep.insert(db.DBox(*box).to_itype(layout.dbu))
    keep = keep.sized(int(round(KEEP_OUT / layout.dbu)))
    for name, index in canvas.index.items():
        if name in ("poly", "polyshort") or name.endswith("_label"):
            continue
        inside = db.Region(cell.begin_shapes_rec(index)) & keep
        if not inside.is_empty():
            raise ValueError(f"{name} lies within {KEEP_OUT} um of a neck")

    # Move the lower left corner to the origin
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    return cell


def boxes(region, dbu):
    """The boxes of a region drawn from rectangles, in um"""
    found = []
    for polygon in region.each():
        if not polygon.is_box():
            raise ValueError("a head or neck is not a rectangle")
        box = polygon.bbox()
        found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return found


def head_resistance(head, neck, cuts, dbu):
    """Resistance from a neck cross-section NECK_PIECE before the head to the metal over its cuts.

    The head poly and the neck are solved as a resistive sheet on a square grid, and every cut
    joins the poly under it to the metal through CONTACT_OHM spread over its area. Current leaves
    the neck's narrow mouth and crowds into the cuts nearest it, so the head takes far more than
    CONTACT_OHM over the number of cuts.
    """
    (hx0, hy0, hx1, hy1), = boxes(head, dbu)
    (nx0, ny0, nx1, ny1), = boxes(neck, dbu)
    upward = ny1 <= hy0 + 1e-6
    piece = (nx0, ny1 - NECK_PIECE, nx1, ny1) if upward else (nx0, ny0, nx1, ny0 + NECK_PIECE)
    x0, x1 = min(hx0, nx0), max(hx1, nx1)
    y0, y1 = min(hy0, piece[1]), max(hy1, piece[3])
    columns, rows = int(round((x1 - x0) / GRID)), int(round((y1 - y0) / GRID))
    x = x0 + (np.arange(columns) + 0.5) * GRID
    y = y0 + (np.arange(rows) + 0.5) * GRID
    xs, ys = np.meshgrid(x, y, indexing="ij")

    def inside(box):
        return (xs > box[0]) & (xs < box[2]) & (ys > box[1]) & (ys < box[3])

    sheet = inside((hx0, hy0, hx1, hy1)) | inside(piece)
    contact = np.zeros_like(sheet)
    for cut in boxes(cuts, dbu):
        contact |= inside(cut)
    cut_area = (CONTACT * CONTACT)

    # Join neighbouring cells of the sheet and tie the cut cells to the metal
    index = np.arange(sheet.size).reshape(sheet.shape)
    flat = sheet.ravel()
    rows_, cols_, values = [], [], []
    for a, b in ((index[:-1, :], index[1:, :]), (index[:, :-1], index[:, 1:])):
        a, b = a.ravel(), b.ravel()
        keep = flat[a] & flat[b]
        a, b = a[keep], b[keep]
        g = np.full(a.size, 1.0 / SHEET_OHM)
        rows_ += [a, b, a, b]
        cols_ += [b, a, a, b]
        values += [-g, -g, g, g]
    matrix = sparse.coo_matrix((np.concatenate(values), (np.concatenate(rows_), np.concatenate(cols_))),
                               shape=(sheet.size, sheet.size)).tocsr()
    matrix = matrix + sparse.diags(contact.ravel() * (GRID * GRID / cut_area) / CONTACT_OHM)

    # Drive 1 A into the far end of the neck piece and read its mean voltage
    end = index[:, 0] if upward else index[:, -1]
    end = end[flat[end]]
    current = np.zeros(sheet.size)
    current[end] = 1.0 / end.size
    solved = np.zeros(sheet.size)
    solved[flat] = sparse_linalg.spsolve(matrix[flat][:, flat].tocsc(), current[flat])
    return solved[end].mean() - SHEET_OHM * NECK_PIECE / (nx1 - nx0)


def heads_of(cell):
    """Each head with its neck and its cuts, a head being the link poly off the neck marker"""
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    neck = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["polyshort"])))
    licon = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["licon"])))
    found = []
    for head in (poly - neck).each_merged():
        head = db.Region(head)
        touching = neck.interacting(head)
        found.append((head, touching, licon.inside(head)))
    return found


def shape_key(head, neck, cuts):
    """The head's shapes relative to its neck's lower left corner, equal for heads drawn alike"""
    origin = neck.bbox().p1
    return tuple(tuple(sorted(str(shape) for shape in region.moved(-origin.x, -origin.y).each()))
                 for region in (head, neck, cuts))


def write_heads(cell, folder):
    """Write the worst head resistance for the benches, solved from the drawn heads."""
    heads = heads_of(cell)
    if len(heads) != 2 * len(LINKS):
        raise ValueError(f"found {len(heads)} heads, {len(LINKS)} links have {2 * len(LINKS)}")
    fewest = min(cuts.count() for _, _, cuts in heads)
    if fewest < MIN_CUTS:
        raise ValueError(f"a head holds {fewest} contacts, fewer than {MIN_CUTS}")
    dbu = cell.layout().dbu

    # Solve each distinct head once, because the six links are drawn alike
    solved = {}
    for head, neck, cuts in heads:
        key = shape_key(head, neck, cuts)
        if key not in solved:
            solved[key] = head_resistance(head, neck, cuts, dbu)
    worst = max(solved.values())
    path = os.path.join(folder, HEADS_FILE)
    with open(path, "w") as out:
        out.write("* Fuse link head resistance\n")
        out.write("* Generated by layout/fuse_links.py from the drawing. rhead is the worst head, solved as a\n")
        out.write(f"* {SHEET_OHM:g} ohm a square poly sheet from the neck into {CONTACT_OHM:g} ohm cuts; rcuts is\n")
        out.write(f"* {CONTACT_OHM:g} ohm over the {fewest} cuts of the smallest head, as if each carried an equal share.\n")
        out.write(f".param rhead = {worst:.4g}\n")
        out.write(f".param rcuts = {CONTACT_OHM / fewest:.4g}\n")
    return path, fewest, worst


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "fuse_links.gds")
    layout.write(path)
    heads, fewest, worst = write_heads(cell, folder)
    box = cell.dbbox()
    print(f"fuse_links: wrote {os.path.relpath(path, ROOT)}, {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    print(f"fuse_links: wrote {os.path.relpath(heads, ROOT)}, {fewest} contacts in the smallest head, {worst:.1f} ohm in the worst")
