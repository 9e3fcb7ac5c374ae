"""Draws samref_trim: the trim switches of R2 and of the two drain copies."""

from drawing import box, cuts, label

# Three rows of 31 gates share their poly columns, so that each trim line drives the same
# column in every string. Diffusion strips follow one walk through the chain's nodes
# (VBG, T4 .. T0), which gives each switch 2^(4-k) fingers with no break in the diffusion.
WALK = "v 4 3 2 1 0 1 0 1 2 1 0 1 0 1 2 3 2 1 0 1 0 1 2 1 0 1 0 1 2 3 4".split()
GATE_OF = {frozenset("v4"): "4", frozenset("43"): "3", frozenset("32"): "2",
           frozenset("21"): "1", frozenset("10"): "0"}

GATE_L = 0.35
STRIP = 0.5                   # source and drain diffusion between gates
PITCH = GATE_L + STRIP
BUS_PITCH = 0.8

# (name prefix, first node, bottom of the diffusion, finger width)
ROWS = {
    "s": ("t", "vbg", 0.0, 8.0),
    "a": ("ta", "d1", 8.5, 1.0),
    "b": ("tb", "d2", -1.5, 1.0),
}


def net(row, node):
    prefix, first = ROWS[row][0], ROWS[row][1]
    return first if node == "v" else prefix + node


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw(library, pdk_root):
    cell = library.new_cell("samref_trim")
    strips = len(WALK)
    right = (strips - 1) * PITCH + STRIP
    left_edge, right_edge = -1.3, right + 1.3

    # BUSES
    # Copy A's buses and the gate lines above the rows, copy B's below, R2's over its row.
    buses = {}
    for k, node in enumerate("v43210"):
        buses[net("a", node)] = 10.9 + k * BUS_PITCH
        buses[net("s", node)] = 2.0 + k * BUS_PITCH
        buses[net("b", node)] = -2.3 - k * BUS_PITCH
    for k, bit in enumerate("43210"):
        buses["trim" + bit] = 15.7 + k * BUS_PITCH
    for name, y in buses.items():
        box(cell, "met2", left_edge, y - 0.2, right_edge, y + 0.2)
        label(cell, "met2", name, left_edge + 0.3, y)
    a_end = buses["ta0"] + 0.2
    gate_end = buses["trim0"] + 0.2
    b_end = buses["tb0"] - 0.2

    # DIFFUSION ROWS
    b_bottom = ROWS["b"][2]
    a_top = ROWS["a"][2] + ROWS["a"][3]
    box(cell, "psdm", -0.2, b_bottom - 0.2, right + 0.2, a_top + 0.2)
    box(cell, "lvtn", -0.2, b_bottom - 0.2, right + 0.2, a_top + 0.2)
    for row, (_, _, y0, width) in ROWS.items():
        y1 = y0 + width
        box(cell, "diff", 0, y0, right, y1)
        for index, node in enumerate(WALK):
            x0 = index * PITCH
            middle = x0 + STRIP / 2
            cuts(cell, "licon", middle - 0.085, y0 + 0.06, middle + 0.085, y1 - 0.06, 0.17, 0.34)
            box(cell, "li1", middle - 0.165, y0, middle + 0.165, y1)
            cuts(cell, "mcon", middle - 0.085, y0 + 0.06, middle + 0.085, y1 - 0.06, 0.17, 0.36)
            name = net(row, node)
            if row == "s":
                box(cell, "met1", middle - 0.13, y0, middle + 0.13, y1)
            elif row == "a":
                box(cell, "met1", middle - 0.13, y0 + 0.1, middle + 0.13, a_end)
            else:
                box(cell, "met1", middle - 0.13, b_end, middle + 0.13, y1 - 0.1)
            via(cell, middle, buses[name])

    # GATES
    # One poly column crosses all three rows and is contacted above copy A.
    head = a_top + 0.535       # centre of the gate contact
    box(cell, "npc", 0.2, a_top + 0.35, right - 0.2, a_top + 0.72)
    for index in range(strips - 1):
        x0 = index * PITCH + STRIP
        centre = x0 + GATE_L / 2
        box(cell, "poly", x0, b_bottom - 0.13, x0 + GATE_L, a_top + 0.75)
        box(cell, "licon", centre - 0.085, head - 0.085, centre + 0.085, head + 0.085)
        box(cell, "li1", centre - 0.165, head - 0.165, centre + 0.165, head + 0.165)
        box(cell, "mcon", centre - 0.085, head - 0.085, centre + 0.085, head + 0.085)
        box(cell, "met1", centre - 0.13, head - 0.145, centre + 0.13, gate_end)
        bit = GATE_OF[frozenset(WALK[index] + WALK[index + 1])]
        via(cell, centre, buses["trim" + bit])

    # N-WELL TIES
    # Taps down both ends of the rows and along the top keep every finger within 14 um of a tie.
    rail = (gate_end + 0.5, gate_end + 1.1)
    for side in (-0.81, right + 0.4):
        box(cell, "nsdm", side - 0.2, b_bottom - 0.2, side + 0.61, rail[1] + 0.2)
        box(cell, "tap", side, b_bottom, side + 0.41, rail[1] - 0.1)
        box(cell, "li1", side + 0.04, b_bottom, side + 0.37, rail[1] - 0.1)
        cuts(cell, "licon", side + 0.12, b_bottom + 0.1, side + 0.29, rail[0], 0.17, 0.34)
        cuts(cell, "mcon", side + 0.12, b_bottom + 0.1, side + 0.29, rail[0], 0.17, 0.36)
        box(cell, "met1", side + 0.04, b_bottom, side + 0.37, rail[1])
    box(cell, "nsdm", -1.01, rail[0] - 0.1, right + 1.01, rail[1] + 0.2)
    tie(cell, rail, right, left_edge, right_edge, "vdd")
    box(cell, "nwell", -1.06, b_bottom - 0.4, right + 1.06, rail[1] + 0.25)

    # SUBSTRATE TIE
    ground = (b_end - 1.0, b_end - 0.4)
    box(cell, "psdm", -1.01, ground[0] - 0.025, right + 1.01, ground[1] + 0.025)
    tie(cell, ground, right, left_edge, right_edge, "vss")
    return cell


def tie(cell, band, right, left_edge, right_edge, net):
    """Tap strip across the block in a band (y0, y1), strapped in met1 and labelled."""
    box(cell, "tap", -0.81, band[0] + 0.1, right + 0.81, band[1] - 0.1)
    box(cell, "li1", -0.77, band[0] + 0.14, right + 0.77, band[1] - 0.14)
    cuts(cell, "licon", -0.7, band[0] + 0.2, right + 0.7, band[1] - 0.2, 0.17, 0.34)
    cuts(cell, "mcon", -0.7, band[0] + 0.2, right + 0.7, band[1] - 0.2, 0.17, 0.36)
    box(cell, "met1", left_edge, band[0], right_edge, band[1])
    label(cell, "met1", net, left_edge + 0.3, (band[0] + band[1]) / 2)
