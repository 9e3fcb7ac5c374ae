"""Draws samref_ota_load: the OTA's mirror load and N0."""

from drawing import box, cuts, label

GRID = 0.005

# MOS UNITS
# A unit is drawn in its own frame: u across the gate (W), v along the channel (L) and
# away from the bus channel. Its drain faces the channel, its source faces the tap row,
# and its gate is contacted at a head on the u > W side.
END = 0.29          # diffusion beyond the gate, as in the schematic's ad and as
TAP_GAP = 1.5       # diffusion to diffusion across the gate head and a tap column
TAP_ROW = (0.30, 0.71)  # tap row, from the diffusion's outer edge


def on_grid(value):
    return round(value / GRID) * GRID


def spread(first, last, pitch, size):
    """Lower edges of a centred run of cuts between two edges."""
    count = int((last - first - size) / pitch + 1e-9) + 1
    start = on_grid((first + last - (count - 1) * pitch - size) / 2)
    return [start + k * pitch for k in range(count)]


class Frame:
    """Maps a unit's (u, v) to the cell; sign -1 turns the unit by 180 degrees below the channel."""

    def __init__(self, cell, x0, width, base, sign):
        self.cell, self.x0, self.width, self.base, self.sign = cell, x0, width, base, sign

    def x(self, u):
        return self.x0 + u if self.sign > 0 else self.x0 + self.width - u

    def y(self, v):
        return self.sign * (self.base + v)

    def rect(self, layer, u0, v0, u1, v1):
        box(self.cell, layer, self.x(u0), self.y(v0), self.x(u1), self.y(v1))


def contact_row(frame, centre, first, last):
    """Diffusion contacts in a line across the unit, strapped in li1 and met1."""
    frame.rect("li1", first, centre - 0.085, last, centre + 0.085)
    for u in spread(first + 0.08, last - 0.08, 0.34, 0.17):
        frame.rect("licon", u, centre - 0.085, u + 0.17, centre + 0.085)
    for u in spread(first + 0.08, last - 0.08, 0.36, 0.17):
        frame.rect("mcon", u, centre - 0.085, u + 0.17, centre + 0.085)
    frame.rect("met1", first + 0.02, centre - 0.13, last - 0.02, centre + 0.13)


def mos(frame, length, implant, threshold=None):
    """One gate with its diffusion, implants, gate head and contact rows."""
    w = frame.width
    frame.rect("diff", 0, 0, w, length + 2 * END)
    frame.rect(implant, -0.125, -0.125, w + 0.125, length + 2 * END + 0.125)
    if threshold:
        frame.rect(threshold, -0.2, -0.2, w + 0.2, length + 2 * END + 0.2)
    frame.rect("poly", -0.15, END, w + 0.65, END + length)

    # gate head
    middle = END + length / 2
    reach = min(2.6, length / 2 - 0.3)
    frame.rect("npc", w + 0.25, middle - reach - 0.2, w + 0.62, middle + reach + 0.2)
    for v in spread(middle - reach, middle + reach, 0.5, 0.17):
        frame.rect("licon", w + 0.35, v, w + 0.52, v + 0.17)
    frame.rect("li1", w + 0.30, middle - reach - 0.08, w + 0.57, middle + reach + 0.08)
    for v in (-0.445, -0.085, 0.275):
        frame.rect("mcon", w + 0.35, middle + v, w + 0.52, middle + v + 0.17)
    frame.rect("met1", w + 0.32, middle - 0.505, w + 0.55, middle + 0.505)

    contact_row(frame, END - 0.15, 0.165, w - 0.165)
    contact_row(frame, END + length + 0.15, 0.165, w - 0.165)
    return middle


def tap_column(frame, u0, row):
    """Tap beside a unit, from the channel edge up into the tap row."""
    frame.rect("tap", u0, 0, u0 + 0.41, row[1])
    frame.rect("li1", u0 + 0.04, 0.04, u0 + 0.37, row[1])
    for v in spread(0.12, row[0] - 0.12, 0.34, 0.17):
        frame.rect("licon", u0 + 0.12, v, u0 + 0.29, v + 0.17)


def mos_row(cell, units, base, sign, buses, channel, tap_implant="psdm", implant="nsdm",
            threshold=None, rail=True):
    """A row of units on one side of the bus channel, with their taps, rail and drops.

    units: (x0, width, length, gate net, drain net) for each unit, left to right.
    buses: y of each channel line by net. Returns the tap row's edges in v.
    With rail False the sources are left to the caller.
    """
    height = max(length for _, _, length, _, _ in units) + 2 * END
    tap_v = (height + TAP_ROW[0], height + TAP_ROW[1])
    far = -(2 * channel - 0.2)  # drops end 0.2 um short of the channel's far edge

    def via(x, net):
        y = buses[net]
        box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    for x0, width, length, gate, drain in units:
        frame = Frame(cell, x0, width, base, sign)
        middle = mos(frame, length, implant, threshold)

        # head-side tap column
        frame.rect(tap_implant, width + 0.67, -0.125, width + 1.33, tap_v[1] + 0.125)
        tap_column(frame, width + 0.795, tap_v)

        # Every unit is wired alike: source up to the rail, drain and gate down
        # across the whole channel, each with one via on its own line.
        if rail:
            source = END + length + 0.15
            frame.rect("met1", 0.185, source - 0.13, width - 0.185, tap_v[1] - 0.01)
        drop = on_grid(width / 4)
        frame.rect("met1", drop - 0.13, far, drop + 0.13, END - 0.15 + 0.13)
        frame.rect("met1", width + 0.305, far, width + 0.565, middle + 0.505)
        via(frame.x(drop), drain)
        via(frame.x(width + 0.435), gate)

    # Tap on the open end of the row, away from every gate head
    x0, width = (units[0][0], units[0][1]) if sign > 0 else (units[-1][0], units[-1][1])
    frame = Frame(cell, x0, width, base, sign)
    frame.rect(tap_implant, -0.83, -0.125, -0.17, tap_v[1] + 0.125)
    tap_column(frame, -0.705, tap_v)

    # tap row and rail
    left = min(x0 for x0, _, _, _, _ in units) - 1.205
    right = max(x0 + width for x0, width, _, _, _ in units) + 1.205
    y0, y1 = sign * (base + tap_v[0]), sign * (base + tap_v[1])
    box(cell, "tap", left, y0, right, y1)
    box(cell, tap_implant, left - 0.125, y0 - sign * 0.125, right + 0.125, y1 + sign * 0.125)
    box(cell, "li1", left + 0.04, y0 + sign * 0.04, right - 0.04, y1 - sign * 0.04)
    low, high = min(y0, y1), max(y0, y1)
    cuts(cell, "licon", left + 0.12, low + 0.12, right - 0.12, high - 0.12, 0.17, 0.34)
    cuts(cell, "mcon", left + 0.12, low + 0.12, right - 0.12, high - 0.12, 0.17, 0.36)
    return tap_v


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def stack(cell, x0, width, length, fingers, base, buses, channel, tap_v, gate, drain):
    """Fingers of one device stacked along the channel in one diffusion, above the channel.

    Rows from the channel: drain, source, drain, source and on, each shared by two fingers.
    Drains and sources are strapped in met2, the gate heads in met1.
    """
    frame = Frame(cell, x0, width, base, 1)
    pitch = length + 0.30  # one contact row between gates, 0.065 um from each
    rows = [END - 0.15 + k * pitch for k in range(fingers + 1)]
    middle = 0.0
    for k in range(fingers):
        middle = mos(Frame(cell, x0, width, base + k * pitch, 1), length, "nsdm") + k * pitch

    # drains down to the channel, sources up to the rail
    drop, riser = on_grid(width / 4), on_grid(3 * width / 4)
    far = -(2 * channel - 0.2)
    frame.rect("met1", drop - 0.13, far, drop + 0.13, rows[0] + 0.13)
    via(cell, frame.x(drop), buses[drain])
    frame.rect("met1", 0.185, rows[-1] - 0.13, width - 0.185, tap_v[1] - 0.01)
    for u, picked in ((drop, rows[0::2]), (riser, rows[1::2])):
        frame.rect("met2", u - 0.15, picked[0] - 0.16, u + 0.15, picked[-1] + 0.16)
        for v in picked:
            via(cell, frame.x(u), frame.y(v))

    # gate heads joined and dropped to the channel
    frame.rect("met1", width + 0.305, far, width + 0.565, middle + 0.505)
    via(cell, frame.x(width + 0.435), buses[gate])

    # head-side tap column
    frame.rect("psdm", width + 0.67, -0.125, width + 1.33, tap_v[1] + 0.125)
    tap_column(frame, width + 0.795, tap_v)


# PLAN
# Two halves a device: A (xna, the diode) and B (xnb) cross-coupled over the
# channel, X a dummy. Their centroids coincide, and so do their second moments in x
# and in y; only the xy moment differs. Quarters of W = 5 would null that too, but
# the model's VT spread grows at narrow W and load_mismatch then fails.
LOAD_TOP = "XABX"
LOAD_BOTTOM = "XBAX"
LOAD_W = 8.25     # a half of W = 16.5
LOAD_L = 20.0
N0_W = 8.8        # a third of W = 26.4, in the same model bin as the whole
N0_L = 4.0
N0_FINGERS = 3    # stacked beside the top row

# vss lines part da and out, and close the channel at its top.
BUSES = ("vss", "da", "vss", "out", "vss", "vg")  # top to bottom
BUS_PITCH = 0.7
CHANNEL = 2.3     # half height of the bus channel


def bus_lines(buses):
    """Centre of every channel bus, top to bottom round 0, and of each net's first bus."""
    bus_y = [(len(buses) / 2 - 0.5 - k) * BUS_PITCH for k in range(len(buses))]
    net_y = {}
    for name, y in zip(buses, bus_y):
        net_y.setdefault(name, y)
    return bus_y, net_y


def draw(library, pdk_root):
    cell = library.new_cell("samref_ota_load")
    pitch = LOAD_W + TAP_GAP
    bus_y, net_y = bus_lines(BUSES)
    gates = {"A": "da", "B": "da", "X": "vss"}
    drains = {"A": "da", "B": "out", "X": "vss"}

    # LOAD ROWS
    top = [(k * pitch, LOAD_W, LOAD_L, gates[role], drains[role]) for k, role in enumerate(LOAD_TOP)]
    bottom = [(k * pitch, LOAD_W, LOAD_L, gates[role], drains[role]) for k, role in enumerate(LOAD_BOTTOM)]
    tap_v = mos_row(cell, top, CHANNEL, 1, net_y, CHANNEL)
    mos_row(cell, bottom, CHANNEL, -1, net_y, CHANNEL)
    left = -1.205 - 0.125
    bottom_right = bottom[-1][0] + LOAD_W + 1.205 + 0.125

    # N0
    n0_x = len(LOAD_TOP) * pitch
    stack(cell, n0_x, N0_W, N0_L, N0_FINGERS, CHANNEL, net_y, CHANNEL, tap_v, "out", "vg")
    row_end = top[-1][0] + LOAD_W + 1.205
    tap_end = n0_x + N0_W + 1.205
    right = tap_end + 0.125

    # tap row carried on over N0
    y0, y1 = CHANNEL + tap_v[0], CHANNEL + tap_v[1]
    box(cell, "tap", row_end - 0.5, y0, tap_end, y1)
    box(cell, "psdm", row_end - 0.5, y0 - 0.125, right, y1 + 0.125)
    box(cell, "li1", row_end - 0.5, y0 + 0.04, tap_end - 0.04, y1 - 0.04)
    cuts(cell, "licon", row_end + 0.3, y0 + 0.12, tap_end - 0.12, y1 - 0.12, 0.17, 0.34)
    cuts(cell, "mcon", row_end + 0.3, y0 + 0.12, tap_end - 0.12, y1 - 0.12, 0.17, 0.36)
    rail = (CHANNEL + tap_v[0] - 0.05, CHANNEL + tap_v[1] + 0.05)

    # CHANNEL LINES
    line_left = left - 0.8
    for name, y in zip(BUSES, bus_y):
        box(cell, "met2", line_left, y - 0.2, right, y + 0.2)
        if name == "vss":
            box(cell, "via", left - 0.55, y - 0.075, left - 0.4, y + 0.075)
        else:
            label(cell, "met2", name, line_left + 0.3, y)

    # RAILS AND RING
    box(cell, "met1", left - 0.8, rail[0], right, rail[1])
    box(cell, "met1", left - 0.8, -rail[0], bottom_right, -rail[1])
    box(cell, "met1", left - 0.8, -rail[1], left - 0.2, rail[1])
    label(cell, "met1", "vss", left - 0.5, (rail[0] + rail[1]) / 2)
    return cell
