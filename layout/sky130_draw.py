"""Drawing primitives on sky130A layers for the AUREL core layouts."""
import math
from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "urpm": (79, 20), "rpm": (86, 20),
    "polyres": (66, 13), "lvtn": (125, 44), "hvtp": (78, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between two metals: (layer, size, space, enclosure of the lower, of the upper)
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Rect:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def center_x(self):
        return (self.left + self.right) / 2

    @property
    def center_y(self):
        return (self.bottom + self.top) / 2


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name):
        if name not in self.index:
            number, datatype = LAYERS[name]
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))
        return Rect(x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        number, datatype = TEXT[metal]
        index = self.layout.layer(number, datatype)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def marker_box(self, kind, x1, y1, x2, y2):
        """Implant and resistor markers around a group of poly resistors (poly extent given)."""
        self.box("urpm" if kind == "xhigh" else "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)

    def write(self, path):
        self.layout.write(path)


def cut_array(cell, layer, rect, size, space):
    """Fill rect with as many cuts as fit, centred."""
    pitch = size + space
    width, height = rect.right - rect.left, rect.top - rect.bottom
    columns = max(1, int(math.floor((width - size) / pitch + 1e-6)) + 1)
    rows = max(1, int(math.floor((height - size) / pitch + 1e-6)) + 1)
    x0 = snap(rect.left + (width - (columns - 1) * pitch - size) / 2)
    y0 = snap(rect.bottom + (height - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            cell.box(layer, x, y, x + size, y + size)


def via_stack(cell, x, y, lower, upper, size):
    """Square landing of `size` on each metal from lower to upper, with cuts between."""
    half = size / 2
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        cell.box(metal, x - half, y - half, x + half, y + half)
    for a, b in zip(METALS[first:last], METALS[first + 1:last + 1]):
        layer, cut, space, enclose_a, enclose_b = CUTS[(a, b)]
        margin = max(enclose_a, enclose_b)
        inner = Rect(x - half + margin, y - half + margin, x + half - margin, y + half - margin)
        cut_array(cell, layer, inner, cut, space)


def res_poly(cell, kind, cx, cy, width, length):
    """One poly resistor strip, body `length` between its contact slots.

    Markers (urpm or rpm, psdm, npc) are drawn per group with Cell.marker_box.
    Returns the metal 1 heads as {"top": Rect, "bottom": Rect}.
    """
    half_w, half_l = width / 2, length / 2
    cell.box("poly", cx - half_w, cy - half_l - 2.08, cx + half_w, cy + half_l + 2.08)
    cell.box("polyres", cx - half_w, cy - half_l, cx + half_w, cy + half_l)
    heads = {}
    slots = max(1, int(math.floor((width - 0.69) / 0.71)) + 1)
    slot_x0 = cx - (slots * 0.71 - 0.52) / 2
    for end, sign in (("top", 1), ("bottom", -1)):
        inner, outer = cy + sign * half_l, cy + sign * (half_l + 2.0)
        cell.box("li", cx - half_w, inner - sign * 0.08, cx + half_w, cy + sign * (half_l + 2.08))
        # contact slots are 0.19 by 2.0 on high-resistance poly
        for i in range(slots):
            x = slot_x0 + i * 0.71
            cell.box("licon", x, inner, x + 0.19, outer)
        metal = cell.box("met1", cx - half_w + 0.02, inner - sign * 0.025, cx + half_w - 0.02, cy + sign * (half_l + 2.02))
        cut_array(cell, "mcon", Rect(metal.left + 0.06, metal.bottom + 0.06, metal.right - 0.06, metal.top - 0.06), 0.17, 0.19)
        heads[end] = metal
    return heads


def nfet(cell, x, y, width, length, lvt=False):
    """nfet_01v8 of one finger: source left, drain right, gate contact on top.

    Returns metal 1 rects {"source", "drain", "gate"}: side ears at mid-height and the gate pad.
    """
    half_w, half_l = width / 2, length / 2
    diff = cell.box("diff", x - half_l - 0.29, y - half_w, x + half_l + 0.29, y + half_w)
    cell.box("nsdm", diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    if lvt:
        cell.box("lvtn", diff.left - 0.18, diff.bottom - 0.18, diff.right + 0.18, diff.top + 0.18)
    cell.box("poly", x - half_l, y - half_w - 0.13, x + half_l, y + half_w + 0.11)
    pad = max(half_l, 0.165)
    cell.box("poly", x - pad, y + half_w + 0.11, x + pad, y + half_w + 0.44)
    cell.box("npc", x - pad - 0.02, y + half_w + 0.09, x + pad + 0.02, y + half_w + 0.46)
    cell.box("licon", x - 0.085, y + half_w + 0.19, x + 0.085, y + half_w + 0.36)
    cell.box("li", x - 0.165, y + half_w + 0.19, x + 0.165, y + half_w + 0.36)
    cell.box("mcon", x - 0.085, y + half_w + 0.19, x + 0.085, y + half_w + 0.36)
    gate = cell.box("met1", x - 0.145, y + half_w + 0.16, x + 0.145, y + half_w + 0.39)

    ears = {}
    for name, sign in (("source", -1), ("drain", 1)):
        inner = x + sign * (half_l + 0.06)
        outer = inner + sign * 0.17
        column = Rect(min(inner, outer), y - half_w, max(inner, outer), y + half_w)
        cut_array(cell, "licon", Rect(column.left, column.bottom + 0.06, column.right, column.top - 0.06), 0.17, 0.17)
        cell.box("li", column.left, column.bottom - 0.02, column.right, column.top + 0.02)
        cut_array(cell, "mcon", Rect(column.left, column.bottom + 0.06, column.right, column.top - 0.06), 0.17, 0.19)
        cell.box("met1", column.left - 0.03, column.bottom, column.right + 0.03, column.top)
        near = column.left - 0.03 if sign > 0 else column.right + 0.03
        ears[name] = cell.box("met1", near, y - 0.5, near + sign * 1.5, y + 0.5)
    ears["gate"] = gate
    return ears


def tap_ring(cell, x1, y1, x2, y2, width=0.6):
    """p+ substrate ring on the centreline x1..x2, y1..y2, contacted up to metal 1."""
    half = width / 2
    sides = [
        Rect(x1 - half, y1 - half, x2 + half, y1 + half),
        Rect(x1 - half, y2 - half, x2 + half, y2 + half),
        Rect(x1 - half, y1 + half, x1 + half, y2 - half),
        Rect(x2 - half, y1 + half, x2 + half, y2 - half),
    ]
    for side in sides:
        cell.box("tap", side.left, side.bottom, side.right, side.top)
        cell.box("psdm", side.left - 0.125, side.bottom - 0.125, side.right + 0.125, side.top + 0.125)
        cell.box("li", side.left, side.bottom, side.right, side.top)
        cell.box("met1", side.left, side.bottom, side.right, side.top)
    for side in sides:
        inner = Rect(side.left + 0.215, side.bottom + 0.215, side.right - 0.215, side.top - 0.215)
        if min(inner.right - inner.left, inner.top - inner.bottom) < 0.17 - 1e-6:
            continue
        cut_array(cell, "licon", inner, 0.17, 0.83)
        cut_array(cell, "mcon", inner, 0.17, 0.83)
    return sides


def mim_array(cell, x0, y0, unit, pitch, rows):
    """Rows of cap_mim_m3_1 units. rows: [(group, count), ...] from the bottom.

    Each group gets one metal 3 bottom plate over its rows; the units of a row are joined
    on metal 4. Returns {group: {"top": Rect of its last row's metal 4, "bottom": Rect}}.
    """
    plates = {}
    for r, (group, count) in enumerate(rows):
        y = y0 + r * pitch
        plate = Rect(x0 + 0.5, y + 0.5, x0 + count * pitch - 0.5, y + pitch - 0.5)
        if group in plates:
            previous = plates[group]["bottom"]
            plate = Rect(min(plate.left, previous.left), previous.bottom, max(plate.right, previous.right), plate.top)
        cell.box("met3", plate.left, plate.bottom, plate.right, plate.top)
        for c in range(count):
            left, bottom = x0 + c * pitch + 1.0, y + 1.0
            cell.box("capm", left, bottom, left + unit, bottom + unit)
            top = cell.box("met4", left + 0.2, bottom + 0.2, left + unit - 0.2, bottom + unit - 0.2)
            cut_array(cell, "via3", Rect(top.left + 0.3, top.bottom + 0.3, top.right - 0.3, top.top - 0.3), 0.2, 1.8)
            if c + 1 < count:
                middle = bottom + unit / 2
                cell.box("met4", left + unit - 0.7, middle - 1.0, left + pitch + 0.7, middle + 1.0)
        row_top = Rect(x0 + 1.2, y + 1.2, x0 + (count - 1) * pitch + unit + 0.8, y + unit + 0.8)
        plates[group] = {"top": row_top, "bottom": plate}
    return plates
