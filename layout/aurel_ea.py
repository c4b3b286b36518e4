"""aurel_ea layout: the chopped folded-cascode amplifier, drawn in rows from its schematic.

usage: aurel_ea.py SCHEMATIC OUT.gds
"""
import sys

from sky130_draw import Cell, via_stack
from rows import (GAP, SPINE_PITCH, STUB, TRACK_PITCH, Device, assign_tracks, draw_chain,
                  draw_mim, draw_mos, draw_resistor, read_subckt, tap_strip)

RES_PIECE = 120.0


def interleave(a, b):
    return [name for pair in zip(a, b) for name in pair]


def dummy(model, w, l, net):
    return Device("dummy", model, [net, net, net, net], w, l)


CLOCKS = {"p1", "p1b", "p2", "p2b"}
PFET, PLVT, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"

# rows from the bottom: (kind, tap net, items). A tuple of names is a series chain.
ROWS = [
    ("res", "VSS", interleave([f"XRSA{i}" for i in range(1, 6)], [f"XRSB{i}" for i in range(1, 6)])
     + [f"XRDL{leg}{i}" for leg in range(1, 6) for i in range(1, 5)]),
    ("res", "VSS", interleave([f"XRMA{i}" for i in range(1, 6)], [f"XRMB{i}" for i in range(1, 6)])
     + [f"XRP{i}" for i in range(1, 6)]),
    # sinks interdigitated, with dummies
    ("n", "VSS", [dummy(NFET, 4, 4, "VSS")]
     + interleave([f"XMSA{i}" for i in range(1, 6)], [f"XMSB{i}" for i in range(1, 6)])
     + [dummy(NFET, 4, 4, "VSS")] + [f"XDL{i}" for i in range(1, 6)] + ["XRPF"]),
    # CH1 and CH2 mirror-symmetric about their middles, then the leg switches
    ("n", "VSS", ["XS1A", "XS1D", "XS1C", "XS1B", "XS2A", "XS2C", "XS2D", "XS2B"]
     + interleave([f"XWSA{i}" for i in range(2, 6)], [f"XWSB{i}" for i in range(2, 6)])
     + [f"XDW{i}" for i in range(2, 6)] + ["XDOFF", "XSBN", "XIN", "XMRS"]),
    ("n", "VSS", ["XMCX", "XMCD", "XMR1", "XMR2", "XMR3", "XOB1"]),
    # line and mirror-leg capacitors
    ("cap", "VSS", ["XCBN", "XCCP"] + interleave([f"XCMA{i}" for i in range(1, 6)], [f"XCMB{i}" for i in range(1, 6)])),
    # input pair, ABBA over BAAB in its own well on the common source
    ("p", "tail", [dummy(PLVT, 4, 2, "tail"), "XMA1", "XMB1", "XMB2", "XMA2", dummy(PLVT, 4, 2, "tail")]),
    ("p", "tail", [dummy(PLVT, 4, 2, "tail"), "XMB3", "XMA3", "XMA4", "XMB4", dummy(PLVT, 4, 2, "tail")]),
    ("p", "VIN", ["XMT1", "XMT2", "XFEED", "XRPD", "XMPX", "XMPD", "XMGOFF", "XIP", "XRPSW", "XRPOFF", "XSBP",
                  "XS3A", "XS3C", "XS3D", "XS3B", "XOB2", "XOB3"]),
    # mirror legs interdigitated, with dummies
    ("p", "VIN", [dummy(PLVT, 6, 4, "VIN")]
     + interleave([f"XMMA{i}" for i in range(1, 6)], [f"XMMB{i}" for i in range(1, 6)])
     + [dummy(PLVT, 6, 4, "VIN")]),
    ("p", "VIN", interleave([f"XWMA{i}" for i in range(2, 6)], [f"XWMB{i}" for i in range(2, 6)])),
    # the park limiter, twelve long devices in series on two diffusions
    ("p", "VIN", [tuple(f"XML{i}" for i in range(1, 7))]),
    ("p", "VIN", [tuple(f"XML{i}" for i in range(7, 13))]),
]


def resolve(devices, items, used):
    resolved = []
    for item in items:
        if isinstance(item, Device):
            resolved.append(item)
        elif isinstance(item, tuple):
            resolved.append([devices[name] for name in item])
            used.update(item)
        else:
            resolved.append(devices[item])
            used.add(item)
    return resolved


def place_row(cell, kind, items, y, x=0.0):
    """Draw one row's devices from x upward of y; return pins, right edge and top."""
    top, pins = y, []
    spans = []
    for item in items:
        if isinstance(item, list):
            found, right, height = draw_chain(cell, item, x + 0.9, y)
        elif item.kind == "mim":
            found, right, height = draw_mim(cell, item, x + 0.6, y)
            right += 0.6
        elif item.kind == "res":
            found, span, height = draw_resistor(cell, item, x + 0.6, y, RES_PIECE)
            spans.append(span)
            right = span.right + 0.6
        else:
            found, right, height = draw_mos(cell, item, x + 0.9, y)
            right += 0.2
        pins += found
        top = max(top, height)
        x = right + GAP
    if spans:
        cell.marker_box("high", min(s.left for s in spans), min(s.bottom for s in spans),
                        max(s.right for s in spans), max(s.top for s in spans))
    return pins, x, top


def check_bulk(kind, tap, items):
    for item in items:
        for device in (item if isinstance(item, list) else [item]):
            if device.kind == "res":
                assert device.nets[2] == "VSS", device.name
            elif device.kind == "mim":
                continue
            elif device.kind != kind or device.nets[3] != tap:
                raise ValueError(f"{device.name}: body {device.nets[3]} in a {kind} row tied to {tap}")


def separated_tracks(intervals, ground_x):
    """Tracks with the clock phases below a grounded track and every other net above it.

    A clock track beside an input gate's track put 4.5 fF from p1 onto gate_a and from p2 onto
    gate_b, which moved the chopped offset by 7 mV at ss_cold, so no clock shares an edge with
    another net in any channel.
    """
    clocks = [span for span in intervals if span[0] in CLOCKS]
    others = [span for span in intervals if span[0] not in CLOCKS and span[0] != "VSS"]
    if not clocks or not others:
        return assign_tracks(intervals)
    ground = [span for span in intervals if span[0] == "VSS"]
    low = min(span[1] for span in intervals + ground)
    high = max([span[2] for span in intervals] + [ground_x + 0.2])
    below, count_below = assign_tracks(clocks)
    above, count_above = assign_tracks(others)
    assignment = dict(below)
    assignment["VSS"] = count_below
    assignment.update({net: count_below + 1 + index for net, index in above.items()})
    intervals[:] = clocks + [("VSS", low, high)] + others
    return assignment, count_below + 1 + count_above


def draw(schematic):
    ports, devices = read_subckt(schematic, "aurel_ea")
    used = set()
    rows = [(kind, tap, resolve(devices, items, used)) for kind, tap, items in ROWS]
    missing = set(devices) - used
    if missing:
        raise ValueError(f"devices with no place in a row: {sorted(missing)}")
    for kind, tap, items in rows:
        check_bulk("p" if kind == "p" else "n", tap, items)

    # first pass: sizes and nets of each row
    scratch = Cell("scratch")
    shapes = []
    for kind, tap, items in rows:
        pins, right, top = place_row(scratch, kind, items, 0.0)
        shapes.append((pins, right, top))
    width = max(right for _, right, _ in shapes)

    rows_of = {}
    for index, (pins, _, _) in enumerate(shapes):
        for pin in pins:
            rows_of.setdefault(pin.net, set()).add(index)
    for index, (_, tap, _) in enumerate(rows):
        rows_of.setdefault(tap, set()).add(index)
    # The clocks sit far from the inputs, with the supplies between them. Each side-a net and
    # its side-b partner get the same neighbours, with grounded shields between the pairs.
    inner = sorted(net for net, found in rows_of.items() if len(found) > 1 and net not in ports)
    pairs = ["X", "S", "cas_x", "S", "CMP", "S", "pcas_x", "S", "pcas_d", "S", "mir_a", "S", "mir_b", "S",
             "fold_a", "gate_a", "S", "gate_b", "fold_b", "S", "FB", "S", "VREF", "S"]
    fixed = ["p1", "p1b", "p2", "p2b", "EN", "strong", "VIN", "vbp", "vcp", "vcn", "vbn", "VSS"] + pairs
    order = ["p1", "p1b", "p2", "p2b", "EN", "strong"] + [net for net in inner if net not in fixed]
    order += ["VIN", "vbp", "vcp", "vcn", "vbn", "VSS"]
    wanted = set(ports) | set(inner)
    for net in pairs:
        if net == "S":
            if order[-1] != "S":
                order.append("S")
        elif net in wanted:
            order.append(net)
    spined = [net for net in order if net in wanted or net == "S"]
    assert set(spined) - {"S"} == wanted, "a port is missing from the spine order"
    shields = [k for k, net in enumerate(spined) if net == "S"]
    spined = [net if net != "S" else f"shield{k}" for k, net in enumerate(spined)]
    spine_x = {net: width + 3.0 + k * SPINE_PITCH for k, net in enumerate(spined)}
    shield_nets = [spined[k] for k in shields]

    # second pass: rows and channels stacked upward
    top_cell = Cell("aurel_ea")
    y = 0.0
    reach = {net: [] for net in spined}
    for index, ((kind, tap, items), (_, right0, _)) in enumerate(zip(rows, shapes)):
        tap_y = y + 0.3
        # poly resistors reach 2.1 um below their bodies
        y_devices = y + 1.4 + (2.2 if kind == "res" else 0.0)
        # short rows sit against the spines, so their tracks stay short
        left = width - right0
        pins, right, top = place_row(top_cell, kind, items, y_devices, left)
        metal_right = spine_x[tap] + 0.3
        if index == 0:
            assert tap == "VSS"
            metal_right = max(spine_x.values()) + 0.3
            for net in shield_nets:
                via_stack(top_cell, spine_x[net], tap_y, "met1", "met3", 0.6)
                reach[net].append(tap_y)
        tap_strip(top_cell, kind, left - 0.5, right - 0.5, tap_y, metal_right)
        via_stack(top_cell, spine_x[tap], tap_y, "met1", "met3", 0.6)
        reach[tap].append(tap_y)
        if kind == "p":
            top_cell.box("nwell", left - 0.9, y - 0.2, right + 0.2, top + 0.3)

        spans = {}
        for pin in pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        intervals = []
        for net, (low, high) in spans.items():
            if net in spine_x:
                high = spine_x[net]
            intervals.append((net, low - 0.2, high + 0.2))
        assignment, count = separated_tracks(intervals, spine_x["VSS"])
        base = top + 1.2
        track_y = {net: base + index * TRACK_PITCH for net, index in assignment.items()}
        for net, low, high in intervals:
            ty = track_y[net]
            top_cell.box("met2", low, ty - 0.2, high, ty + 0.2)
            if net in spine_x:
                via_stack(top_cell, spine_x[net], ty, "met2", "met3", 0.4)
                reach[net].append(ty)
        for pin in pins:
            ty = track_y[pin.net]
            top_cell.box("met1", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, ty + 0.2)
            via_stack(top_cell, pin.x, ty, "met1", "met2", STUB)
        y = base + count * TRACK_PITCH + 1.0

    # spines and port labels
    for net, x in spine_x.items():
        low, high = min(reach[net] or [y - 2.0]), y
        top_cell.box("met3", x - 0.3, low - 0.3, x + 0.3, high)
        if net in ports:
            top_cell.label("met3", net, x, high - 0.5)
    return top_cell


def main():
    draw(sys.argv[1]).write(sys.argv[2])


if __name__ == "__main__":
    main()
