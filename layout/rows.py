"""Row placement and channel wiring for the AUREL amplifier layout.

Devices sit in rows. Every terminal rises on metal 1 into the channel above its row,
where each net gets a metal 2 track. Nets that reach more than one channel, the
supplies and the ports climb metal 3 spines on the right of the block.
"""
import math
import re
from dataclasses import dataclass, field

from sky130_draw import Rect, cut_array, res_poly, via_stack

STUB = 0.4
TRACK_PITCH = 1.3
SPINE_PITCH = 2.5
GAP = 0.9             # metal 1 clearance between neighbouring tiles' stubs


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float

    @property
    def kind(self):
        if "res_" in self.model:
            return "res"
        if "cap_mim" in self.model:
            return "mim"
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


def read_subckt(path, name):
    """Devices and ports of one subcircuit, as written in the schematic."""
    devices, ports, inside = {}, [], False
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0].upper() == "X":
            params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = Device(words[0], plain[-1], plain[:-1], float(params["w"]), float(params["l"]))
        elif words[0][0].upper() in "CRLV":
            raise ValueError(f"{words[0]}: an ideal element can't be drawn")
    return ports, devices


@dataclass
class Pin:
    net: str
    x: float
    y: float          # where the stub starts


@dataclass
class Row:
    kind: str                 # "n", "p" or "res"
    well: str = "VSS"         # net of the row's tap
    items: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    bottom: float = 0.0
    top: float = 0.0
    right: float = 0.0


def draw_mos(cell, device, x, y):
    """One finger, diffusion from (x, y). Source left, drain right, gate contact on top."""
    w, l = device.w, device.l
    d, g, s = device.nets[0], device.nets[1], device.nets[2]
    implant = "nsdm" if device.kind == "n" else "psdm"
    diff = cell.box("diff", x, y, x + l + 0.58, y + w)
    cell.box(implant, diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    gate_x = x + 0.29 + l / 2
    if device.lvt:
        layer = "lvtn"
        cell.box(layer, gate_x - l / 2 - 0.18, y - 0.18, gate_x + l / 2 + 0.18, y + w + 0.18)
    cell.box("poly", gate_x - l / 2, y - 0.13, gate_x + l / 2, y + w + 0.11)

    # gate contact, kept 0.235 um from p+ diffusion
    lift = 0.045 if device.kind == "p" else 0.0
    pad = max(l / 2, 0.165)
    base = y + w + lift
    cell.box("poly", gate_x - l / 2, y + w + 0.11, gate_x + l / 2, base + 0.11)
    cell.box("poly", gate_x - pad, base + 0.11, gate_x + pad, base + 0.44)
    cell.box("npc", gate_x - pad - 0.02, base + 0.09, gate_x + pad + 0.02, base + 0.46)
    contact = Rect(gate_x - pad + 0.08, base + 0.19, gate_x + pad - 0.08, base + 0.36)
    cut_array(cell, "licon", contact, 0.17, 0.17)
    cell.box("li", contact.left - 0.08, contact.bottom, contact.right + 0.08, contact.top)
    cut_array(cell, "mcon", contact, 0.17, 0.19)
    gate_pad = cell.box("met1", gate_x - max(pad - 0.02, 0.145), base + 0.16, gate_x + max(pad - 0.02, 0.145), base + 0.39)

    pins = [Pin(g, gate_x, gate_pad.bottom)]
    for net, sign in ((s, -1), (d, 1)):
        inner = gate_x + sign * (l / 2 + 0.06)
        outer = inner + sign * 0.17
        column = Rect(min(inner, outer), y, max(inner, outer), y + w)
        cuts = Rect(column.left, column.bottom + 0.06, column.right, column.top - 0.06)
        cut_array(cell, "licon", cuts, 0.17, 0.17)
        cell.box("li", column.left, column.bottom - 0.02 if w > 0.5 else column.bottom, column.right, column.top + (0.02 if w > 0.5 else 0))
        cut_array(cell, "mcon", cuts, 0.17, 0.19)
        cell.box("met1", column.left - 0.03, column.bottom, column.right + 0.03, column.top)
        stub_x = (diff.left - 0.7) if sign < 0 else (diff.right + 0.7)
        ear_y = y + w / 2
        near = column.right + 0.03 if sign < 0 else column.left - 0.03
        cell.box("met1", near, ear_y - 0.2, stub_x - sign * STUB / 2, ear_y + 0.2)
        pins.append(Pin(net, stub_x, ear_y - 0.2))
    right = diff.right + 0.7 + STUB / 2
    return pins, right, base + 0.44


def draw_chain(cell, devices, x, y):
    """Transistors in series on one diffusion, gates joined on poly (all share one gate net)."""
    w = devices[0].w
    gate = devices[0].nets[1]
    lengths = [device.l for device in devices]
    total = sum(lengths) + 0.3 * (len(devices) - 1) + 0.58
    kind = devices[0].kind
    diff = cell.box("diff", x, y, x + total, y + w)
    cell.box("nsdm" if kind == "n" else "psdm", diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    position = x + 0.29
    for device in devices:
        cell.box("poly", position, y - 0.13, position + device.l, y + w + 0.5)
        position += device.l + 0.3
    cell.box("poly", x + 0.29, y + w + 0.5, x + total - 0.29, y + w + 0.83)
    cell.box("npc", x + 0.27, y + w + 0.48, x + 0.29 + 0.5, y + w + 0.85)
    contact = Rect(x + 0.29 + 0.08, y + w + 0.58, x + 0.29 + 0.42, y + w + 0.75)
    cut_array(cell, "licon", contact, 0.17, 0.17)
    cell.box("li", contact.left - 0.08, contact.bottom, contact.right + 0.08, contact.top)
    cut_array(cell, "mcon", contact, 0.17, 0.19)
    pad = cell.box("met1", contact.left - 0.03, contact.bottom - 0.03, contact.right + 0.03, contact.top + 0.03)
    pins = [Pin(gate, pad.center_x, pad.bottom)]

    first, last = devices[0], devices[-1]
    ends = ((first.nets[2], -1, x + 0.06), (last.nets[0], 1, x + total - 0.23))
    for net, sign, left in ends:
        column = Rect(left, y, left + 0.17, y + w)
        cuts = Rect(column.left, column.bottom + 0.06, column.right, column.top - 0.06)
        cut_array(cell, "licon", cuts, 0.17, 0.17)
        cell.box("li", column.left, column.bottom, column.right, column.top)
        cut_array(cell, "mcon", cuts, 0.17, 0.19)
        cell.box("met1", column.left - 0.03, column.bottom, column.right + 0.03, column.top)
        stub_x = (diff.left - 0.7) if sign < 0 else (diff.right + 0.7)
        near = column.right + 0.03 if sign < 0 else column.left - 0.03
        cell.box("met1", near, y + w / 2 - 0.2, stub_x - sign * STUB / 2, y + w / 2 + 0.2)
        pins.append(Pin(net, stub_x, y + w / 2 - 0.2))
    return pins, diff.right + 0.7 + STUB / 2, y + w + 0.83


def draw_resistor(cell, device, x, y, piece):
    """A poly resistor as an even number of equal straight pieces in series.

    Both ends then sit at the top; the pieces are joined on metal 1 at alternate ends.
    """
    count = max(2, 2 * math.ceil(device.l / piece / 2))
    length = device.l / count
    pitch = device.w + 1.3
    heads = []
    for i in range(count):
        cx = x + device.w / 2 + i * pitch
        heads.append(res_poly(cell, "high", cx, y + length / 2, device.w, length))
    for i in range(count - 1):
        end = "bottom" if i % 2 == 0 else "top"
        a, b = heads[i][end], heads[i + 1][end]
        cell.box("met1", a.left, a.bottom, b.right, a.top)
    span = Rect(x, y - 2.08, x + (count - 1) * pitch + device.w, y + length + 2.08)
    pins = [Pin(device.nets[0], heads[0]["top"].center_x, heads[0]["top"].bottom),
            Pin(device.nets[1], heads[-1]["top"].center_x, heads[-1]["top"].bottom)]
    return pins, span, y + length + 2.1


def draw_mim(cell, device, x, y):
    """cap_mim_m3_1 with both plates brought up to metal 1 on its top edge.

    The top plate (first terminal) leaves through a metal 4 tab onto a metal 3 island.
    """
    w, l = device.w, device.l
    capm = cell.box("capm", x + 0.5, y + 0.5, x + 0.5 + w, y + 0.5 + l)
    cell.box("met3", x, y, capm.right + 0.5, capm.top + 0.5)
    top = cell.box("met4", capm.left + 0.2, capm.bottom + 0.2, capm.right - 0.2, capm.top - 0.2)
    cut_array(cell, "via3", Rect(top.left + 0.3, top.bottom + 0.3, top.right - 0.3, top.top - 0.3), 0.2, 1.8)

    # bottom plate on the left
    cell.box("met3", x, capm.top, x + 1.4, capm.top + 2.5)
    via_stack(cell, x + 0.7, capm.top + 1.8, "met1", "met3", 1.0)

    # top plate on the right, through an island clear of the bottom plate
    island_x = capm.right - 0.6
    # unrelated metal 3 keeps 1.34 um from the MIM and 1.2 um from its bottom plate
    cell.box("met4", island_x - 0.6, capm.top - 0.5, island_x + 0.6, capm.top + 3.4)
    cell.box("met3", island_x - 0.6, capm.top + 2.2, island_x + 0.6, capm.top + 3.4)
    via_stack(cell, island_x, capm.top + 2.8, "met3", "met4", 1.0)
    via_stack(cell, island_x, capm.top + 2.8, "met1", "met3", 1.0)

    pins = [Pin(device.nets[0], island_x, capm.top + 2.3), Pin(device.nets[1], x + 0.7, capm.top + 1.3)]
    return pins, capm.right + 0.5, capm.top + 3.4


def tap_strip(cell, kind, x1, x2, y, metal_right):
    """Contacted tap strip from x1 to x2, 0.6 um tall, centred on y; metal 1 runs on to metal_right."""
    cell.box("tap", x1, y - 0.3, x2, y + 0.3)
    cell.box("psdm" if kind != "p" else "nsdm", x1 - 0.125, y - 0.425, x2 + 0.125, y + 0.425)
    cell.box("li", x1, y - 0.3, x2, y + 0.3)
    cell.box("met1", x1, y - 0.3, max(x2, metal_right), y + 0.3)
    inner = Rect(x1 + 0.215, y - 0.085, x2 - 0.215, y + 0.085)
    cut_array(cell, "licon", inner, 0.17, 0.83)
    cut_array(cell, "mcon", inner, 0.17, 0.83)


def assign_tracks(spans):
    """Left-edge packing of net intervals [(net, x1, x2)] onto tracks."""
    tracks, assignment = [], {}
    for net, x1, x2 in sorted(spans, key=lambda span: span[1]):
        for index, end in enumerate(tracks):
            if x1 > end + 1.0:
                tracks[index] = x2
                assignment[net] = index
                break
        else:
            tracks.append(x2)
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)
