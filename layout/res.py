"""Draws samref_res, the resistor leaf of the core."""

import importlib.util
import pathlib

from drawing import box, cuts, label

# UNIT GEOMETRY
HEAD = 2.08         # poly beyond the body at each end: contact slot and its end cover
SPACE = 0.21        # between resistor polys (poly.2)
TAP = 0.41
TAP_GAP = 0.48      # resistor poly to tap diffusion (poly.9)
TRACK = 0.8         # channel track pitch
MARGIN = 0.9        # poly end to the nearest track

# SIZES
# From the netlist's generator, so that the drawing and the schematic share one set
GENERATOR_PATH = pathlib.Path(__file__).resolve().parent.parent / "spice" / "samref_res.py"
GENERATOR_SPEC = importlib.util.spec_from_file_location("samref_res_netlist", GENERATOR_PATH)
generator = importlib.util.module_from_spec(GENERATOR_SPEC)
GENERATOR_SPEC.loader.exec_module(generator)


def size(entry, length=None):
    return (entry["w"], entry["l"] if length is None else length)


UNIT = size(generator.UNIT)
LSB = size(generator.LSB)
MSB = size(generator.MSB)
COPY_LSB = size(generator.COPY_LSB)
COPY_MSB = size(generator.COPY_MSB)
TUNE = size(generator.UNIT, generator.DEFAULTS["r2_tune_l"])
DRAIN = size(generator.DRAIN)
# Rs folds into a row of 128 um pieces about as tall as the rest of the block
SHUNT_PIECE = size(generator.SHUNT, generator.DEFAULTS["shunt_l"])
SHUNT_PIECES = generator.DEFAULTS["shunt_units"]

# R1 AND R2 ARRAY
# Two rows of 29 between dummies. R1 sits point-symmetric about the centre, at
# offsets -11, 2 and 9 in the top row, which gives it the array's centroid and a
# second moment within 2% of the array's.
COLUMNS = 29
R1_TOP = (3, 16, 23)
R1_BOTTOM = (25, 12, 5)

SEGMENTS = (16, 8, 4, 2, 1)

# SPINE
# met3 risers between channels, each on its own x. The tb0 riser runs beside the
# Cc bottom plate and must keep 1.2 um from it (capm.2b).
SPINE = {"r2_tune": 55.0, "r2_turn": 54.0, "b": 53.0, "vbg": 52.1, "ta0": 51.3, "tb0": 50.5}

# COMPENSATION CAPACITOR
# Two columns of MIM units over Rs, on one met3 bottom plate
CC_SIDE = generator.COMPENSATION["w"]
CC_UNITS = generator.COMPENSATION_UNITS
CC_COLUMNS = 2
CC_SPACE = 0.84      # capm.2a
CC_ENCLOSURE = 0.14  # capm.3
CC_BOTTOM = 0.7      # capm above the via2 row that ties the plate to vss


def pitch(size):
    return size[0] + SPACE


class Unit:
    """One res_high_po drawn upright, with contact slots, li1 and a met1 pad at both heads."""

    def __init__(self, cell, x, y, size):
        self.x, self.y = x, y
        self.w, self.l = size
        self.top = y + self.l + 2 * HEAD
        self.xc = x + self.w / 2
        w, top = self.w, self.top

        box(cell, "poly", x, y, x + w, top)
        box(cell, "polyres", x, y + HEAD, x + w, top - HEAD)
        if w < 0.5:
            slots, columns = [0.08], [0.09]
        else:
            slots = [0.255 + 0.71 * k for k in range(int((w - 0.51) / 0.71) + 1)]
            columns = [0.08 + 0.36 * k for k in range(int((w - 0.25) / 0.36) + 1)]
        for slot in slots:
            box(cell, "licon", x + slot, y + 0.08, x + slot + 0.19, y + HEAD)
            box(cell, "licon", x + slot, top - HEAD, x + slot + 0.19, top - 0.08)
        for column in columns:
            for row in range(6):
                offset = 0.095 + 0.36 * row
                box(cell, "mcon", x + column, y + offset, x + column + 0.17, y + offset + 0.17)
                box(cell, "mcon", x + column, top - offset - 0.17, x + column + 0.17, top - offset)
        for side in ("bottom", "top"):
            low, high = self.head(side)
            box(cell, "li1", x, low, x + w, high)
            box(cell, "met1", x + 0.05, self.pad(side)[0], x + w - 0.05, self.pad(side)[1])

    def pad(self, side):
        """Lower edge, upper edge and outer edge of the met1 pad at a head."""
        if side == "bottom":
            return self.y + 0.03, self.y + HEAD + 0.055, self.y + 0.03
        return self.top - HEAD - 0.055, self.top - 0.03, self.top - 0.03

    def head(self, side):
        """Lower and upper edge of the li1 at a head."""
        if side == "bottom":
            return self.y, self.y + HEAD + 0.08
        return self.top - HEAD - 0.08, self.top


def tap(cell, x, y0, y1):
    """Upright p-tap strip with li1 and met1 along it."""
    box(cell, "tap", x, y0, x + TAP, y1)
    box(cell, "li1", x + 0.04, y0 + 0.04, x + TAP - 0.04, y1 - 0.04)
    box(cell, "met1", x + 0.04, y0 + 0.04, x + TAP - 0.04, y1 - 0.04)
    cuts(cell, "licon", x + 0.12, y0 + 0.12, x + TAP - 0.12, y1 - 0.12, 0.17, 0.34)
    cuts(cell, "mcon", x + 0.12, y0 + 0.12, x + TAP - 0.12, y1 - 0.12, 0.17, 0.36)


def implants(cell, units):
    """NPC and RPM round a group of units."""
    x0 = min(unit.x for unit in units)
    x1 = max(unit.x + unit.w for unit in units)
    y0 = min(unit.y for unit in units)
    y1 = max(unit.top for unit in units)
    box(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    box(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def row(cell, x, y, sizes):
    """Units side by side between two taps, the first at x, with a dummy at each end; returns the active units.

    Dummies take the size of their neighbour, and both their heads go to the taps.
    """
    sizes = [sizes[0]] + list(sizes) + [sizes[-1]]
    units = []
    x += TAP + TAP_GAP
    for size in sizes:
        units.append(Unit(cell, x, y, size))
        x += pitch(size)
    right = x - SPACE + TAP_GAP
    top = max(unit.top for unit in units)
    left = units[0].x - TAP_GAP - TAP
    tap(cell, left, y, top)
    tap(cell, right, y, top)
    box(cell, "psdm", left - 0.13, y - 0.13, right + TAP + 0.13, top + 0.13)
    implants(cell, units)
    for dummy, tap_x in ((units[0], left + TAP - 0.04), (units[-1], right + 0.04)):
        for side in ("bottom", "top"):
            low, high = dummy.head(side)
            box(cell, "li1", min(tap_x, dummy.x), low, max(tap_x, dummy.x + dummy.w), high)
    return units[1:-1]


def strap(cell, first, second, side):
    """li1 and met1 across the heads of two units on one side."""
    left, right = sorted((first, second), key=lambda unit: unit.x)
    low = max(left.head(side)[0], right.head(side)[0])
    high = min(left.head(side)[1], right.head(side)[1])
    box(cell, "li1", left.x, low, right.x + right.w, high)
    low = max(left.pad(side)[0], right.pad(side)[0])
    high = min(left.pad(side)[1], right.pad(side)[1])
    box(cell, "met1", left.x + 0.05, low, right.x + right.w - 0.05, high)


def bridge(cell, first, second, side):
    """met2 over the heads between two units that are not neighbours."""
    y = round(sum(first.pad(side)[:2]) / 2 / 0.005) * 0.005
    for unit in (first, second):
        via(cell, unit.xc, y)
    box(cell, "met2", min(first.xc, second.xc) - 0.25, y - 0.25, max(first.xc, second.xc) + 0.25, y + 0.25)


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def stub(cell, unit, side, y, connect=True):
    """met1 from a head out into the channel, with a via to the track at y; returns its x."""
    outer = unit.pad(side)[2]
    inner = outer - 0.1 if side == "top" else outer + 0.1
    reach = y + 0.2 if side == "top" else y - 0.2
    box(cell, "met1", unit.xc - 0.17, inner, unit.xc + 0.17, reach)
    if connect:
        via(cell, unit.xc, y)
    return unit.xc


def port(cell, unit, side, name):
    """Short met1 stub out of a head, labelled as a port."""
    outer = unit.pad(side)[2]
    end = outer + 0.8 if side == "top" else outer - 0.8
    stub(cell, unit, side, end, connect=False)
    label(cell, "met1", name, unit.xc, (outer + end) / 2)


def track(cell, y, *xs):
    box(cell, "met2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


def riser(cell, x, y0, y1):
    """met3 between two tracks, with a via2 on each."""
    box(cell, "met3", x - 0.25, min(y0, y1) - 0.25, x + 0.25, max(y0, y1) + 0.25)
    for y in (y0, y1):
        box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def link(cell, net, low_y, low_x, high_y, high_x):
    """Track in one channel, riser on the spine, track in another."""
    spine = SPINE[net]
    track(cell, low_y, low_x, spine)
    track(cell, high_y, high_x, spine)
    riser(cell, spine, low_y, high_y)


def channel(y, count):
    """Track centres above a poly end at y, and where the next row's poly starts."""
    tracks = [y + MARGIN + TRACK * k for k in range(count)]
    return tracks, tracks[-1] + MARGIN


def serpentine(cell, units):
    """Series string through neighbouring units, entered at the first one's top head."""
    side = "bottom"
    for first, second in zip(units, units[1:]):
        strap(cell, first, second, side)
        side = "top" if side == "bottom" else "bottom"


def trim_string(cell, x, y, lsb, msb, names):
    """Segments 16, 8, 4, 2 and 1 in one row, MSB at the VBG end, with a port at every tap.

    The string's far end leaves at the bottom of its last unit, which is returned.
    """
    units = row(cell, x, y, [msb] * SEGMENTS[0] + [lsb] * sum(SEGMENTS[1:]))
    serpentine(cell, units)
    port(cell, units[0], "top", names[0])
    boundary = 0
    for count, name in zip(SEGMENTS[:-1], names[1:]):
        boundary += count
        port(cell, units[boundary - 1], "top", name)
    return units


def compensation(cell):
    """Cc from out (top plates) to vss (met3 bottom plate), over the shunt."""
    step = CC_SIDE + CC_SPACE
    rows = CC_UNITS // CC_COLUMNS
    left = CC_ENCLOSURE
    top = CC_BOTTOM + rows * step - CC_SPACE
    middles = [round((left + column * step + CC_SIDE / 2) / 0.005) * 0.005 for column in range(CC_COLUMNS)]
    for column in range(CC_COLUMNS):
        x = left + column * step
        for row in range(rows):
            y = CC_BOTTOM + row * step
            box(cell, "capm", x, y, x + CC_SIDE, y + CC_SIDE)
            cuts(cell, "via3", middles[column] - 0.1, y + 0.14, middles[column] + 0.1, y + CC_SIDE - 0.14, 0.2, 0.4)
    right = left + CC_COLUMNS * step - CC_SPACE
    box(cell, "met3", 0.0, 0.0, right + CC_ENCLOSURE, top + CC_ENCLOSURE)

    # Bottom plate down to the ground strip
    box(cell, "via", TAP / 2 - 0.075, 0.175, TAP / 2 + 0.075, 0.325)
    box(cell, "met2", 0.0, 0.05, 6.0, 0.45)
    for x in (1.0, 2.0, 3.0, 4.0, 5.0):
        box(cell, "via2", x, 0.15, x + 0.2, 0.35)

    # Top plates
    # One narrow met4 strip a column and one bar across the bottom row. Magic counts
    # met4 over the bottom plate as wiring even where a top plate lies between.
    for middle in middles:
        box(cell, "met4", middle - 0.25, CC_BOTTOM + 0.05, middle + 0.25, top - 0.05)
    box(cell, "met4", middles[0] - 0.25, CC_BOTTOM + 0.05, middles[-1] + 0.25, CC_BOTTOM + 0.55)
    label(cell, "met4", "out", middles[0], CC_BOTTOM + 0.3)
    return top + CC_ENCLOSURE


def draw(library, pdk_root):
    cell = library.new_cell("samref_res")

    # SHUNT
    # one row of pieces, parted by a tap in the middle
    x = TAP + TAP_GAP
    pieces = []
    for index in range(SHUNT_PIECES):
        if index == SHUNT_PIECES // 2:
            centre_tap = x - SPACE + TAP_GAP
            x = centre_tap + TAP + TAP_GAP
        pieces.append(Unit(cell, x, 0.0, SHUNT_PIECE))
        x += pitch(SHUNT_PIECE)
    shunt_top = pieces[0].top
    drain_tap = x - SPACE + TAP_GAP
    serpentine(cell, pieces)
    low, high = pieces[-1].head("top")
    box(cell, "li1", pieces[-1].x, low, drain_tap + 0.04, high)

    # DRAIN RESISTORS
    # Rd2 at the bottom and Rd1 at the top of one column
    x = drain_tap + TAP + TAP_GAP
    drain_height = DRAIN[1] + 2 * HEAD
    rd2 = [Unit(cell, x + k * pitch(DRAIN), 0.0, DRAIN) for k in range(4)]
    rd1 = [Unit(cell, x + k * pitch(DRAIN), shunt_top - drain_height, DRAIN) for k in range(4)]
    serpentine(cell, rd1)
    serpentine(cell, rd2)
    right_tap = rd1[-1].x + DRAIN[0] + TAP_GAP
    tap(cell, 0, 0, shunt_top)
    tap(cell, drain_tap, 0, shunt_top)
    tap(cell, right_tap, 0, shunt_top)
    # The middle tap stops short of the heads, so that the strap at the top crosses it.
    tap(cell, centre_tap, 2 * HEAD + 0.5, shunt_top - 2 * HEAD - 0.5)
    box(cell, "psdm", -0.13, -0.13, right_tap + TAP + 0.13, shunt_top + 0.13)
    half = SHUNT_PIECES // 2
    for group in (pieces[:half], pieces[half:], rd2):
        implants(cell, group)
    y_tb0_drain = rd2[0].top + MARGIN
    y_b_drain = y_tb0_drain + TRACK
    y_tune_drain = y_b_drain + TRACK

    # TUNE PIECE
    # in the gap between Rd2 and Rd1, away from the array
    # E3 is labelled on the head's own pad: Rd1's lowest head lies 0.8 um above it.
    # The tune piece shares Rd1's RPM, which ends less than rpm.2's 0.84 um above it.
    tune = Unit(cell, x, y_tune_drain + MARGIN, TUNE)
    implants(cell, rd1 + [tune])
    low, high, _ = tune.pad("top")
    label(cell, "met1", "e3", tune.xc, (low + high) / 2)

    # R1 AND R2 ARRAY
    (y_vbg_low, y_n2), array_y = channel(shunt_top, 2)
    bottom = row(cell, 0, array_y, [UNIT] * COLUMNS)
    (y_r1_middle, y_turn_low, y_tune_low), upper_y = channel(bottom[0].top, 3)
    upper = row(cell, 0, upper_y, [UNIT] * COLUMNS)
    (y_t0, y_r1_top, y_turn_high), trim_y = channel(upper[0].top, 3)

    # R2 runs left to right along the top row, then back along the bottom row,
    # bridging each R1 unit in met2 over the heads
    def r2_string(units, path):
        side = "bottom"
        for first, second in zip(path, path[1:]):
            if abs(first - second) == 1:
                strap(cell, units[first], units[second], side)
            else:
                bridge(cell, units[first], units[second], side)
            side = "top" if side == "bottom" else "bottom"
        return [units[column] for column in path]

    upper_path = r2_string(upper, [c for c in range(COLUMNS) if c not in R1_TOP])
    lower_path = r2_string(bottom, [c for c in reversed(range(COLUMNS)) if c not in R1_BOTTOM])
    link(cell, "r2_turn", y_turn_low, stub(cell, lower_path[0], "top", y_turn_low),
         y_turn_high, stub(cell, upper_path[-1], "top", y_turn_high))
    link(cell, "r2_tune", y_tune_drain, stub(cell, tune, "bottom", y_tune_drain),
         y_tune_low, stub(cell, lower_path[-1], "top", y_tune_low))

    # R1 from b down, along the bottom channel, up, along the top channel and down to e2
    u1, u4, u5 = (upper[column] for column in (23, 16, 3))
    u2, u3, u6 = (bottom[column] for column in (25, 12, 5))
    for high, low in ((u1, u2), (u4, u3), (u5, u6)):
        track(cell, y_r1_middle, stub(cell, high, "bottom", y_r1_middle), stub(cell, low, "top", y_r1_middle))
    track(cell, y_n2, stub(cell, u2, "bottom", y_n2), stub(cell, u3, "bottom", y_n2))
    track(cell, y_r1_top, stub(cell, u4, "top", y_r1_top), stub(cell, u5, "top", y_r1_top))
    link(cell, "b", y_b_drain, stub(cell, rd2[-1], "top", y_b_drain), y_r1_top, stub(cell, u1, "top", y_r1_top))
    label(cell, "met2", "b", rd2[-1].xc, y_b_drain)
    port(cell, u6, "bottom", "e2")

    # TRIM SEGMENTS
    trim = trim_string(cell, 0, trim_y, LSB, MSB, ["vbg", "t4", "t3", "t2", "t1"])
    track(cell, y_t0, stub(cell, trim[-1], "bottom", y_t0), stub(cell, upper_path[0], "top", y_t0))
    label(cell, "met2", "t0", upper_path[0].xc, y_t0)

    # SEGMENT COPIES
    (y_vbg_high, y_tb0), copy_y = channel(max(unit.top for unit in trim), 2)
    link(cell, "vbg", y_vbg_low, stub(cell, pieces[0], "top", y_vbg_low),
         y_vbg_high, stub(cell, trim[0], "top", y_vbg_high))
    copies_b = trim_string(cell, 0, copy_y, COPY_LSB, COPY_MSB, ["d2", "tb4", "tb3", "tb2", "tb1"])
    link(cell, "tb0", y_tb0_drain, stub(cell, rd2[0], "top", y_tb0_drain),
         y_tb0, stub(cell, copies_b[-1], "bottom", y_tb0))
    label(cell, "met2", "tb0", copies_b[-1].xc, y_tb0)
    (y_ta0,), copy_y = channel(copies_b[0].top, 1)
    copies_a = trim_string(cell, 0, copy_y, COPY_LSB, COPY_MSB, ["d1", "ta4", "ta3", "ta2", "ta1"])
    link(cell, "ta0", y_n2, stub(cell, rd1[0], "top", y_n2), y_ta0, stub(cell, copies_a[-1], "bottom", y_ta0))
    label(cell, "met2", "ta0", copies_a[-1].xc, y_ta0)
    port(cell, rd1[-1], "top", "a")

    # COMPENSATION
    # plate kept below the array's first channel
    assert compensation(cell) < shunt_top

    # GROUND
    # met1 along the left taps of every row
    block_top = copies_a[0].top + 0.85
    box(cell, "met1", 0.04, 0.04, TAP - 0.04, block_top)
    label(cell, "met1", "vss", TAP / 2, 1.0)
    return cell
