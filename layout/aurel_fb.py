"""aurel_fb layout: divider, damping resistor, and the Cc, Cx and Cout MIM arrays.

usage: aurel_fb.py OUT.gds
"""
import sys

import klayout.db as db

from sky130_draw import Cell, cut_array, res_poly, nfet, tap_ring, mim_array, via_stack, Rect

# divider: twenty 50 kOhm res_xhigh_po segments, one dummy at each end
SEG_W = 5.73
SEG_L = 141.76
SEG_PITCH = SEG_W + 1.5

# damping resistor Rx in res_high_po, four in series plus the switched normal leg, which is
# narrower so that 14 kOhm fits the strips' length
RX_W = 1.41
RX_L = 36.29
RXN_W = 0.69
RXN_L = 29.0
RX_PITCH = RX_W + 2.0

# MIM unit, 30 um square, 2 um between plates
CAP_UNIT = 30.0
CAP_PITCH = 32.0
CAP_COLUMNS = 11

TRACK = 1.0


def divider_order():
    """Strip positions: D, R1_1, R2_1, R1_2, ..., R1_10, R2_10, D."""
    order = ["dummy"]
    for i in range(1, 11):
        order += [f"a{i}", f"b{i}"]
    return order + ["dummy"]


def draw():
    top = Cell("aurel_fb")

    # divider strips
    order = divider_order()
    x0, y0 = 10.0, 12.0
    heads = {}
    for k, name in enumerate(order):
        cx = x0 + k * SEG_PITCH
        heads[k] = res_poly(top, "xhigh", cx, y0, SEG_W, SEG_L)
    body_top = y0 + SEG_L / 2 + 2.1
    body_bottom = y0 - SEG_L / 2 - 2.1
    top.marker_box("xhigh", x0 - SEG_W / 2, body_bottom, x0 + (len(order) - 1) * SEG_PITCH + SEG_W / 2, body_top)

    # Connections alternate ends, so R1 and R2 each need one track a side; FB gets a
    # third track on top. Stubs are metal 1, tracks metal 2.
    position = {name: k for k, name in enumerate(order)}
    top_a, top_b, top_fb = body_top + 2.0, body_top + 4.5, body_top + 7.0
    bottom_a, bottom_b = body_bottom - 2.0, body_bottom - 4.5
    ring_top = body_top + 10.0

    def stub(k, end, y):
        x = x0 + k * SEG_PITCH
        head = heads[k][end]
        if end == "top":
            top.box("met1", x - TRACK / 2, head.bottom, x + TRACK / 2, y + TRACK / 2)
        else:
            top.box("met1", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, head.top)

    def track(k1, end1, k2, end2, y):
        stub(k1, end1, y)
        stub(k2, end2, y)
        xa, xb = sorted((x0 + k1 * SEG_PITCH, x0 + k2 * SEG_PITCH))
        top.box("met2", xa - TRACK / 2, y - TRACK / 2, xb + TRACK / 2, y + TRACK / 2)
        for x in (xa, xb):
            via_stack(top, x, y, "met1", "met2", TRACK)

    # Taps keep their schematic names, so benches can start them near their levels.
    for leg, y_t, y_b in (("a", top_a, bottom_a), ("b", top_b, bottom_b)):
        for i in range(1, 10):
            k1, k2 = position[f"{leg}{i}"], position[f"{leg}{i + 1}"]
            y = y_b if i % 2 else y_t
            track(k1, "bottom" if i % 2 else "top", k2, "bottom" if i % 2 else "top", y)
            name = f"r{1 if leg == 'a' else 2}_{i}"
            top.label("met2", name, x0 + (k1 + k2) / 2 * SEG_PITCH, y)
    track(position["a10"], "top", position["b1"], "top", top_fb)
    fb_right = x0 + (len(order) + 1) * SEG_PITCH
    top.box("met2", x0 + position["a10"] * SEG_PITCH, top_fb - TRACK / 2, fb_right, top_fb + TRACK / 2)
    top.label("met2", "FB", fb_right - 0.5, top_fb)

    # VOUT leaves the top of R1 on metal 2, over the ring
    k_vout = position["a1"]
    x_vout = x0 + k_vout * SEG_PITCH
    stub(k_vout, "top", top_a)
    via_stack(top, x_vout, top_a, "met1", "met2", TRACK)

    # Rx strips to the right of the divider, inside the same ring
    rx0 = x0 + len(order) * SEG_PITCH + 6.0
    rx_bottom = y0 - SEG_L / 2
    rx_heads = []
    rx_names = ["rxn1", "rx1", "rx2", "rx3", "rx4"]
    for j, name in enumerate(rx_names):
        width, length = (RXN_W, RXN_L) if name == "rxn1" else (RX_W, RX_L)
        cx = rx0 + j * RX_PITCH
        rx_heads.append(res_poly(top, "high", cx, rx_bottom + length / 2, width, length))
    top.marker_box("high", rx0 - RX_W / 2, rx_bottom - 2.1, rx0 + 4 * RX_PITCH + RX_W / 2, rx_bottom + RX_L + 2.1)

    def bar(h1, h2, end):
        a, b = h1[end], h2[end]
        top.box("met1", a.left, min(a.bottom, b.bottom), b.right, max(a.top, b.top))

    bar(rx_heads[0], rx_heads[1], "top")      # m
    bar(rx_heads[1], rx_heads[2], "bottom")
    bar(rx_heads[2], rx_heads[3], "top")
    bar(rx_heads[3], rx_heads[4], "bottom")

    # normal-range switch below the normal leg, drain up into the leg
    switch_x = rx0 - 2.5
    switch_y = rx_bottom - 9.0
    sw = nfet(top, switch_x, switch_y, 4.0, 0.15)
    top.box("met1", switch_x + 0.105, switch_y - 0.5, switch_x + 2.4, switch_y + 0.5)
    top.box("met1", switch_x + 1.9, switch_y - 0.5, switch_x + 2.4, rx_bottom - 1.0)

    # load-tracking leg above the Rx strips, m on its left, rxn on its right, X on its gate
    track_x = rx0 + 9.0
    track_y = rx_bottom + RX_L + 9.0
    tracker = nfet(top, track_x, track_y, 4.0, 0.5)
    m_strip_x = rx_heads[1]["top"].center_x
    top.box("met1", m_strip_x - 0.5, track_y - 0.5, tracker["source"].right, track_y + 0.5)
    via_stack(top, m_strip_x, track_y, "met1", "met3", 1.0)

    # rxn climbs on metal 2 from the switch drain
    rxn_x = track_x + 1.4
    rxn_y = rx_bottom - 5.0
    via_stack(top, rxn_x, track_y, "met1", "met2", 0.6)
    top.box("met2", rxn_x - 0.3, rxn_y - 0.3, rxn_x + 0.3, track_y + 0.3)
    top.box("met2", switch_x + 2.15, rxn_y - 0.3, rxn_x + 0.3, rxn_y + 0.3)
    via_stack(top, switch_x + 2.15, rxn_y, "met1", "met2", 0.5)

    # a p-tap below it, strapped to Rx's grounded end, for latch-up
    tap_y = track_y - 3.2
    tap = Rect(track_x - 0.4, tap_y - 0.4, track_x + 0.4, tap_y + 0.4)
    top.box("tap", tap.left, tap.bottom, tap.right, tap.top)
    top.box("psdm", tap.left - 0.125, tap.bottom - 0.125, tap.right + 0.125, tap.top + 0.125)
    top.box("li", tap.left, tap.bottom, tap.right, tap.top)
    cut_array(top, "licon", Rect(tap.left + 0.12, tap.bottom + 0.12, tap.right - 0.12, tap.top - 0.12), 0.17, 0.17)
    cut_array(top, "mcon", Rect(tap.left + 0.12, tap.bottom + 0.12, tap.right - 0.12, tap.top - 0.12), 0.17, 0.19)
    ground = rx_heads[4]["top"]
    top.box("met1", tap.left, tap.bottom, ground.center_x, tap.top)

    # guard ring, the substrate tie beside the tracking leg's tap, both on VSS
    ring_bottom = switch_y - 5.0
    ring_left = x0 - SEG_PITCH
    ring_right = rx0 + 4 * RX_PITCH + 6.0
    tap_ring(top, ring_left, ring_bottom, ring_right, ring_top)
    top.label("met1", "VSS", ring_left, (ring_bottom + ring_top) / 2)

    # the switch gate leaves on metal 2 over the ring
    gate = sw["gate"]
    top.box("met1", switch_x - 0.145, gate.bottom, switch_x + 0.145, switch_y + 4.0)
    top.box("met1", switch_x - 6.0, switch_y + 3.0, switch_x + 0.145, switch_y + 4.0)
    gx, gy = switch_x - 5.5, switch_y + 3.5
    via_stack(top, gx, gy, "met1", "met2", TRACK)
    top.box("met2", gx - TRACK / 2, ring_bottom - 4.0, gx + TRACK / 2, gy + TRACK / 2)
    top.label("met2", "normal", gx, ring_bottom - 3.5)

    # source, dummies, R2's far end and Rx's far end go to the ring
    top.box("met1", switch_x - 1.5, ring_bottom, switch_x - 0.5, switch_y + 0.5)
    for k in (0, len(order) - 1):
        x = x0 + k * SEG_PITCH
        top.box("met1", x - TRACK / 2, heads[k]["top"].bottom, x + TRACK / 2, ring_top)
        top.box("met1", x - TRACK / 2, ring_bottom, x + TRACK / 2, heads[k]["bottom"].top)
    x = x0 + position["b10"] * SEG_PITCH
    top.box("met1", x - TRACK / 2, heads[position["b10"]]["top"].bottom, x + TRACK / 2, ring_top)
    h = rx_heads[4]["top"]
    top.box("met1", h.left, h.bottom, h.right, ring_top)

    # MIM arrays above the ring: Cx in row 0, Cout in rows 1 to 5, Cc in row 6
    cap_x0 = ring_left
    cap_y0 = ring_top + 20.0
    rows = [("cx", CAP_COLUMNS)] + [("cout", CAP_COLUMNS)] * 5 + [("cc", 8)]
    plates = mim_array(top, cap_x0, cap_y0, CAP_UNIT, CAP_PITCH, rows)

    # VOUT spine on metal 4 at the left edge: Cout top plates, Cc bottom plate, R1
    spine_x = cap_x0 - 6.0
    top.box("met4", spine_x, cap_y0 + CAP_PITCH, spine_x + 4.0, cap_y0 + 7 * CAP_PITCH)
    for row in range(1, 6):
        y = cap_y0 + row * CAP_PITCH + CAP_PITCH / 2
        top.box("met4", spine_x, y - 2.0, cap_x0 + 2.0, y + 2.0)
    cc_row_y = cap_y0 + 6 * CAP_PITCH
    top.box("met3", spine_x, cc_row_y + 0.5, cap_x0 + 1.0, cc_row_y + CAP_PITCH - 0.5)
    via_stack(top, spine_x + 2.0, cc_row_y + CAP_PITCH / 2, "met3", "met4", 3.0)
    top.label("met4", "VOUT", spine_x + 2.0, cap_y0 + 4 * CAP_PITCH)

    # R1's top reaches the spine through metal 2 and 3
    drop_y = cap_y0 + CAP_PITCH + 2.0
    top.box("met2", x_vout - TRACK / 2, top_a, x_vout + TRACK / 2, cap_y0 - 4.0)
    top.box("met2", spine_x, cap_y0 - 5.0, x_vout + TRACK / 2, cap_y0 - 3.0)
    top.box("met2", spine_x, cap_y0 - 5.0, spine_x + 4.0, drop_y + 2.0)
    top.box("met3", spine_x, drop_y - 2.0, spine_x + 4.0, drop_y + 2.0)
    via_stack(top, spine_x + 2.0, drop_y, "met2", "met3", 3.0)
    via_stack(top, spine_x + 2.0, drop_y, "met3", "met4", 3.0)

    # Cout bottom plate to VSS: a metal 3 strap down the right side onto the ring
    right = cap_x0 + CAP_COLUMNS * CAP_PITCH
    top.box("met3", right - 1.0, cap_y0 + CAP_PITCH + 0.5, right + 4.0, cap_y0 + 3 * CAP_PITCH)
    strap_x = right + 1.0
    top.box("met3", strap_x, ring_top - 1.0, strap_x + 3.0, cap_y0 + 3 * CAP_PITCH)
    ring_corner_x = ring_right - 0.3
    top.box("met3", ring_corner_x - 2.0, ring_top - 1.0, strap_x + 3.0, ring_top + 1.0)
    via_stack(top, ring_corner_x, ring_top - 0.0, "met1", "met3", 0.6)

    # Cx top plate is X, its bottom plate is m, which drops onto the Rx bar
    x_label = plates["cx"]["top"]
    top.label("met4", "X", x_label.right - 2.0, x_label.center_y)
    m_head = rx_heads[1]["top"]
    mx = m_head.center_x
    top.box("met3", mx - 1.5, m_head.bottom, mx + 1.5, cap_y0 + 2.0)
    via_stack(top, mx, m_head.center_y, "met1", "met3", 1.0)

    # the tracking leg's gate drops from a Cx top plate on metal 4
    gate = tracker["gate"]
    gate_y = track_y + 3.6
    top.box("met1", track_x - 0.145, gate.bottom, track_x + 0.145, gate_y)
    via_stack(top, track_x, gate_y, "met1", "met4", 1.0)
    top.box("met4", track_x - 0.5, gate_y - 0.5, track_x + 0.5, cap_y0 + 2.0)

    # Cc top plate is CMP
    cmp_plate = plates["cc"]["top"]
    top.label("met4", "CMP", cmp_plate.right - 2.0, cmp_plate.center_y)

    return top


def main():
    out = sys.argv[1]
    top = draw()
    top.write(out)


if __name__ == "__main__":
    main()
