"""Draws samref_bias: Pb and P4 cross-coupled over a bus channel, Nb beside them, Rb under Nb."""

from drawing import box, cuts, label
from ota_load import END, TAP_GAP, bus_lines, mos_row, on_grid

# PLAN
# Four fingers a device: A (Pb, the diode) and B (P4) cross-coupled over the channel,
# X a dummy.
P_TOP = "XABBAX"
P_BOTTOM = "XBAABX"
P_W = 12.5        # a quarter of W = 50, in the same model bin as the whole
P_L = 2.0
NB_W = 8.8        # a third of W = 26.4, as N0 is drawn
NB_L = 4.0
NB_FINGERS = 3

# vdd lines part pb and t, and close the channel at its top.
BUSES = ("vdd", "pb", "vdd", "t", "vdd", "out")  # top to bottom
CHANNEL = 2.3

# RB
# Four res_high_po units in series, folded under Nb
RB_W = 0.35
RB_L = 26.27
RB_UNITS = 4
HEAD = 2.08       # poly beyond the body at each end: contact slot and its end cover
RB_SPACE = 0.21   # poly.2
RB_TAP_GAP = 0.48  # resistor poly to tap (poly.9)


def resistor(cell, x, y):
    """One res_high_po lying along x from x, with a contact slot and a met1 pad at both heads."""
    right = x + RB_L + 2 * HEAD
    box(cell, "poly", x, y, right, y + RB_W)
    box(cell, "polyres", x + HEAD, y, right - HEAD, y + RB_W)
    for start, end in ((x, x + HEAD + 0.08), (right - HEAD - 0.08, right)):
        box(cell, "li1", start, y, end, y + RB_W)
    box(cell, "licon", x + 0.08, y + 0.08, x + HEAD, y + 0.27)
    box(cell, "licon", right - HEAD, y + 0.08, right - 0.08, y + 0.27)
    for row in range(6):
        offset = 0.095 + 0.36 * row
        box(cell, "mcon", x + offset, y + 0.09, x + offset + 0.17, y + 0.26)
        box(cell, "mcon", right - offset - 0.17, y + 0.09, right - offset, y + 0.26)
    box(cell, "met1", x + 0.03, y + 0.05, x + HEAD + 0.055, y + 0.30)
    box(cell, "met1", right - HEAD - 0.055, y + 0.05, right - 0.03, y + 0.30)
    return right


def strap(cell, x0, x1, y_low, y_high):
    """li1 and met1 joining the heads of two stacked units."""
    box(cell, "li1", x0, y_low, x1, y_high + RB_W)
    box(cell, "met1", x0 + 0.03, y_low + 0.05, x1 - 0.03, y_high + 0.30)


def draw(library, pdk_root):
    cell = library.new_cell("samref_bias")
    bus_y, net_y = bus_lines(BUSES)
    gates = {"A": "pb", "B": "pb", "X": "vdd"}
    drains = {"A": "pb", "B": "t", "X": "vdd"}

    # PB AND P4
    pitch = P_W + TAP_GAP
    top = [(k * pitch, P_W, P_L, gates[role], drains[role]) for k, role in enumerate(P_TOP)]
    bottom = [(k * pitch, P_W, P_L, gates[role], drains[role]) for k, role in enumerate(P_BOTTOM)]
    tap_v = mos_row(cell, top, CHANNEL, 1, net_y, CHANNEL, "nsdm", "psdm", "lvtn")
    mos_row(cell, bottom, CHANNEL, -1, net_y, CHANNEL, "nsdm", "psdm", "lvtn")
    left = -1.205 - 0.125
    p_right = top[-1][0] + P_W + 1.205 + 0.125
    rail = (CHANNEL + tap_v[0] - 0.05, CHANNEL + tap_v[1] + 0.05)
    for sign in (1, -1):
        box(cell, "met1", left - 0.8, sign * rail[0], p_right, sign * rail[1])
    box(cell, "met1", left - 0.8, -rail[1], left - 0.2, rail[1])
    label(cell, "met1", "vdd", left - 0.5, (rail[0] + rail[1]) / 2)
    well = rail[1] + 1.1
    box(cell, "nwell", left - 1.1, -well, p_right + 1.0, well)

    # NB
    # Its sources stay off the rail and join on a strip of their own, nbs.
    nb_x = on_grid(p_right + 3.1)
    nb = [(nb_x + k * (NB_W + TAP_GAP), NB_W, NB_L, "out", "pb") for k in range(NB_FINGERS)]
    nb_tap = mos_row(cell, nb, CHANNEL, 1, net_y, CHANNEL, rail=False)
    nb_right = nb[-1][0] + NB_W + 1.205
    source_y = CHANNEL + END + NB_L + 0.15
    riser = (nb_right + 0.3, nb_right + 0.6)
    box(cell, "met1", nb_x + 0.185, source_y - 0.13, riser[1], source_y + 0.13)

    # RB
    # The string runs from nbs at the top unit's right head to vss at the bottom one's.
    rb_right = riser[1] + 0.3
    rb_x = rb_right - RB_L - 2 * HEAD
    rows = [-(CHANNEL + 0.5) - RB_W - k * (RB_W + RB_SPACE) for k in range(RB_UNITS)]
    for y in rows:
        resistor(cell, rb_x, y)
    for k in range(RB_UNITS - 1):
        if k % 2 == 0:
            x0, x1 = rb_x, rb_x + HEAD + 0.08
        else:
            x0, x1 = rb_right - HEAD - 0.08, rb_right
        strap(cell, x0, x1, rows[k + 1], rows[k])
    low, high = rows[-1], rows[0] + RB_W
    box(cell, "npc", rb_x - 0.095, low - 0.095, rb_right + 0.095, high + 0.095)
    box(cell, "rpm", rb_x - 0.2, low - 0.2, rb_right + 0.2, high + 0.2)
    box(cell, "met1", riser[0], rows[0] + 0.05, riser[1], source_y + 0.13)

    # p-tap and vss rail under Rb
    tap_y = (low - RB_TAP_GAP - 0.41, low - RB_TAP_GAP)
    box(cell, "tap", rb_x, tap_y[0], rb_right, tap_y[1])
    box(cell, "psdm", rb_x - 0.3, tap_y[0] - 0.125, rb_right + 0.3, high + 0.3)
    box(cell, "li1", rb_x + 0.04, tap_y[0] + 0.04, rb_right - 0.04, tap_y[1] - 0.04)
    cuts(cell, "licon", rb_x + 0.12, tap_y[0] + 0.12, rb_right - 0.12, tap_y[1] - 0.12, 0.17, 0.34)
    cuts(cell, "mcon", rb_x + 0.12, tap_y[0] + 0.12, rb_right - 0.12, tap_y[1] - 0.12, 0.17, 0.36)
    ring = (rb_right + 0.4, rb_right + 0.9)
    box(cell, "met1", rb_x, tap_y[0] - 0.05, ring[1], tap_y[1] + 0.05)
    box(cell, "met1", riser[0], tap_y[1], riser[1], rows[-1] + 0.30)

    # vss rail over Nb's taps, joined to the one under Rb
    nb_rail = (CHANNEL + nb_tap[0] - 0.05, CHANNEL + nb_tap[1] + 0.05)
    box(cell, "met1", nb_x - 1.205, nb_rail[0], ring[1], nb_rail[1])
    box(cell, "met1", ring[0], tap_y[0] - 0.05, ring[1], nb_rail[1])
    label(cell, "met1", "vss", nb_x - 0.8, (nb_rail[0] + nb_rail[1]) / 2)

    # CHANNEL LINES
    line_left = left - 1.4
    line_right = nb[-1][0] + NB_W + 0.8
    for name, y in zip(BUSES, bus_y):
        box(cell, "met2", line_left, y - 0.2, line_right, y + 0.2)
        if name == "vdd":
            box(cell, "via", left - 0.55, y - 0.075, left - 0.4, y + 0.075)
        elif name != "pb":
            label(cell, "met2", name, line_left + 0.3, y)
    return cell
