"""Draws samref_cmp: the trim comparator, its input and coupling capacitors and its logic."""

import pathlib
import re

from drawing import box, cuts, label

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "samref_cmp.spice"

STRIP = 0.5                   # source and drain diffusion
GAP = 0.7                     # diffusion to diffusion within a row
LVT_GAP = 1.2                 # between an lvt group and a standard device
TRACK_PITCH = 0.8
TRACK_START = 1.3             # first track centre from the diffusion edge
RAIL = (0.4, 0.81)            # tap beyond the row's tallest device
RISER_PITCH = 0.8             # met3 risers between channels

PORTS = ("vdd", "vss", "vref", "vtrim", "on", "az", "ref", "latch", "out")

# ROWS
# Three channels, bottom to top, each between a lower row facing up and an upper row
# facing down; a row's tap rail lies on its far side. The preamps lie at the top, next to
# the capacitors, so that no riser of theirs crosses the logic's channels. Complementary
# logic devices sit in matching columns.
PAIRS = [
    (("n", "xonn_n xond_n xazn_n xazs_n xazsn_n xrefn_n xrefd_n xlatn_n xclk_n xaz2_n xaz2s_n xoutn_n xout_n xds xdd xdc xbnoff"),
     ("p", "xonn_p xond_p xazn_p xazs_p xazsn_p xrefn_p xrefd_p xlatn_p xclk_p xaz2_p xaz2s_p xoutn_p xout_p xdu xbpoff xbp1 xbp2")),
    (("n", "xsa_n xsb_n xq_na xq_nb xq_nc xqb_na xqb_nb xlt xla xlb xlc xld xazsn_b xaz2s_b"),
     ("p", "xsa_p xsb_p xq_pa xq_pb xq_pc xqb_pa xqb_pb xle xlf xra xrb xrc xrd "
           "xs2p xd2p xx2p xx2n xd2n xs2n")),
    (("n", "xbn xbm xt1 xm1pa xm1na xa1pn xa1nn' xm1pb' xm1nb' xm2pa xm2na xa2pn xa2nn' xm2pb' xm2nb' xt2"),
     ("p", "xs1p xd1p xx1p xa1p xa1n' xx1n' xd1n' xs1n' xa2p xa2n' xbd xazs_b xaz2_b xst xsr xstd xsrd")),
]
# AXES
# A name ending in a prime is drawn mirrored, drain on the left. Each preamp is
# mirror-symmetric about the gap between its two auto-zero switches, P side left and N
# side right, in both rows of the top channel, so that each net of a pair has its twin's
# neighbours. An upper row shifted to part two drops would break that, so the top channel
# must pack unshifted.
AXES = {2: ("xa1pn", "xa1p")}                          # left of preamp 1's axis, lower and upper
SECOND_AXIS = {2: ("xa2pn", "xa2p", "xm2pa")}          # preamp 2's, lined up by a gap before xm2pa
# The upper switches stand further from each axis than the lower ones. With both at the
# same distance, drops of O1P and G1N land over drops of G1P and O1N in a ring that no
# track order resolves; 2.9 um is the first spread, in 0.05 um steps, that packs.
AXIS_SPREAD = 2.9
SPREAD_AFTER = {"xa1n'", "xa2n'"}
SHIFTS = [0.0, 0.45, -0.45, 0.9, -0.9, 1.35, -1.35, 1.8]   # tried on an upper row until no drops meet

# MIM
# One row, the coupling pair at the ends and the input pair interleaved between, so
# that the row reads the same mirrored with P and N swapped. The ABBA order had both
# coupling units beside P input units, 0.38 fF more from G1P than from G1N to G2P and G2N.
MIM_ORDER = ["xc2p", "xcinp1", "xcinn1", "xcinp2", "xcinn2", "xc2n"]
MIM_PITCH = 11.0
# Lines under the units, bottom to top, "vss" a shield. Each net of a pair has the same
# neighbours as its twin: an extracted layout whose lines ran g1p next to g1n and g2p
# stored 4.4 mV between the gates at the auto-zero's release.
LINES = ["vss", "g2p", "o1p", "ap", "g1p", "vss", "g1n", "an", "o1n", "g2n", "vss"]
# Nets that must keep the switched lines at a distance: the preamp gates float in the
# compare phase, and what couples into the plates or VREF kicks VREF. An extracted
# layout with REFD on a track beside AP kicked VREF by 3.5 mV at REF's fall, still
# 100 uV at the latch.
SENSITIVE = {"g1p", "g1n", "g2p", "g2n", "ap", "an", "vref", "vtrim"}
QUIET = 2.4                                 # riser pitch around a sensitive net

# BANDS
# In a channel that carries a preamp's nets, every switching net whose drops come from the
# lower row runs below those nets and every one whose drops come from the upper row runs
# above them, over the whole width of the band, each side behind a VSS shield track, and
# the switching risers stand outside it. The two nets of a pair span the same width. No
# switching drop or riser then crosses a preamp track, and each drop of a P net crosses
# the same switching tracks as its twin's. Packing by first fit alone left G1P and G1N with
# 0.34 fF and 0.51 fF of difference to AZS and AZSN, stored as some 4 mV at the release.
BAND = SENSITIVE | {"o1p", "o1n", "o2p", "o2n"}
BAND_TWINS = {"g1p": "g1n", "g1n": "g1p", "g2p": "g2n", "g2n": "g2p", "ap": "an", "an": "ap",
              "o1p": "o1n", "o1n": "o1p", "o2p": "o2n", "o2n": "o2p", "vref": "vtrim", "vtrim": "vref"}
SHIELDS = ("shield_low", "shield_high")     # VSS tracks between a band and its switching tracks
BAND_CLEAR = 2.5                            # band edge to a switching riser, beyond the row shifts
STATIC = {"vdd", "vss", "vbn", "vbp", "bp1", "ds"}


def read_schematic(path=SCHEMATIC):
    """Devices of the subcircuit: MOS as (kind, lvt, w, l, drain, gate, source), MIM as (top, bottom, w, l)."""
    mos, mim = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        if "cap_mim" in line:
            mim[fields[0]] = (fields[1], fields[2], float(values["w"]), float(values["l"]))
            continue
        model = fields[5]
        kind = "p" if "pfet" in model else "n"
        mos[fields[0]] = (kind, model.endswith("_lvt"), float(values["w"]), float(values["l"]),
                          fields[1], fields[2], fields[3])
    return mos, mim


class Frame:
    """A row's frame: u along the row, v from the channel-side diffusion edge into the row."""

    def __init__(self, cell, base, face):
        self.cell, self.base, self.face = cell, base, face

    def y(self, v):
        return self.base - self.face * v

    def box(self, layer, x0, v0, x1, v1):
        if self.cell is not None:
            box(self.cell, layer, x0, self.y(v0), x1, self.y(v1))

    def cuts(self, layer, x0, v0, x1, v1, size, pitch):
        if self.cell is not None:
            y0, y1 = sorted((self.y(v0), self.y(v1)))
            cuts(self.cell, layer, x0, y0, x1, y1, size, pitch)


def device_width(device):
    return device[3] + 2 * STRIP


def draw_mos(frame, x0, device, rail_net, rail_v, stubs):
    """One single-finger transistor; appends (net, x, y) for every terminal taken to the channel."""
    _, _, w, length, drain, gate, source = device
    width = device_width(device)
    frame.box("diff", x0, 0, x0 + width, w)

    # source and drain
    for index, net in enumerate((source, drain)):
        middle = x0 + index * (STRIP + length) + STRIP / 2
        frame.cuts("licon", middle - 0.085, 0.06, middle + 0.085, w - 0.06, 0.17, 0.34)
        frame.box("li1", middle - 0.165, 0, middle + 0.165, w)
        frame.cuts("mcon", middle - 0.085, 0.06, middle + 0.085, w - 0.06, 0.17, 0.36)
        if net == rail_net:
            frame.box("met1", middle - 0.13, 0, middle + 0.13, rail_v)
        else:
            frame.box("met1", middle - 0.13, 0, middle + 0.13, w)
            stubs.append((net, middle, frame.y(w)))

    # gate, contacted on the channel side
    gx = x0 + STRIP
    centre = gx + length / 2
    frame.box("poly", gx, -0.75, gx + length, w + 0.13)
    # NPC 0.1 um past the 0.17 um contact on every side (the kit's licon.15): wider than
    # a gate shorter than 0.37 um
    half = max(length, 0.37) / 2
    frame.box("npc", centre - half, -0.72, centre + half, -0.35)
    frame.box("li1", gx + 0.02, -0.70, gx + length - 0.02, -0.37)
    if length >= 0.5:
        frame.cuts("licon", gx + 0.1, -0.62, gx + length - 0.1, -0.45, 0.17, 0.34)
    else:
        frame.box("licon", centre - 0.085, -0.62, centre + 0.085, -0.45)
    frame.box("mcon", centre - 0.085, -0.62, centre + 0.085, -0.45)
    frame.box("met1", centre - 0.13, -0.39, centre + 0.13, -0.68)
    stubs.append((gate, centre, frame.y(-0.39)))


def place_row(names, mos, shift=0.0, extra=None):
    """x of every device in a row, with wider gaps at the edges of lvt groups."""
    x, places, previous = shift, [], None
    for name in names:
        if previous is not None:
            x += GAP if mos[name][1] == mos[previous][1] else LVT_GAP
        x += (extra or {}).get(name, 0.0)
        places.append((name, round(x, 3)))
        x += device_width(mos[name])
        previous = name
    return places, x


def row_stubs(row, mos):
    """Terminals that a row takes to its channel, from a dry run at base 0."""
    stubs = []
    frame = Frame(None, 0.0, row["face"])
    rail = "vdd" if row["kind"] == "p" else "vss"
    for name, x in row["places"]:
        draw_mos(frame, x, mos[name], rail, 0, stubs)
    return stubs


TWINS = {"g1p": "g1n", "g1n": "g1p", "g2p": "g2n", "g2n": "g2p", "ap": "an", "an": "ap",
         "vref": "vtrim", "vtrim": "vref"}


def pack_tracks(spans, above):
    """Track of every net's span in a channel: first fit, taken in an order where a net that
    an upper drop brings down over a lower drop's place lies above that drop's net. A
    band net has no neighbour on the tracks beside it but its twin or a shield.
    None if that order does not exist."""
    tracks, track_of = [], {}

    def fits(index, net):
        x0, x1 = spans[net]
        if index < len(tracks) and not all(x1 + 0.6 < start or x0 > end + 0.6 for start, end, _ in tracks[index]):
            return False
        for side in (index - 1, index + 1):
            for start, end, other in tracks[side] if 0 <= side < len(tracks) else ():
                quiet = ((net in BAND or other in BAND) and BAND_TWINS.get(net) != other
                         and not {net, other} & set(SHIELDS))
                if quiet and x1 + 1.0 > start and x0 < end + 1.0:
                    return False
        return True

    left = set(spans)
    below = {net: {other for other in above.get(net, ()) if other != net} for net in spans}
    while left:
        ready = sorted((net for net in left if not below[net] & left), key=lambda name: (spans[name][0], name))
        if not ready:
            return None
        net = ready[0]
        index = max([0] + [track_of[other] + 1 for other in below[net]])
        while not fits(index, net):
            index += 1
        while index >= len(tracks):
            tracks.append([])
        tracks[index].append((*spans[net], net))
        track_of[net] = index
        left.remove(net)
    return track_of, len(tracks)


def drops_meet(drops):
    """True where met1 drops of two nets in one channel come within 0.14 um."""
    for k, (net_a, x_a, low_a, high_a) in enumerate(drops):
        for net_b, x_b, low_b, high_b in drops[k + 1:]:
            apart_x = abs(x_a - x_b) >= 0.4
            apart_y = low_b > high_a + 0.14 or low_a > high_b + 0.14
            if net_a != net_b and not (apart_x or apart_y):
                return True
    return False


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def plan_channel(lower, upper, riser_x, from_below=()):
    """Tracks of one channel, with its drops in channel coordinates (the lower row's base at 0,
    the first track at TRACK_START); None where drops of two nets meet."""
    stubs = [(net, x, "lower") for net, x, _ in lower["stubs"]] + [(net, x, "upper") for net, x, _ in upper["stubs"]]
    spans = {}
    for net, x, _ in stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        low, high = spans[net]
        if net in riser_x:
            low, high = min(low, riser_x[net]), max(high, riser_x[net])
        spans[net] = (low - 0.3, high + 0.3)
    above = {}
    for net_a, x_a, where_a in stubs:
        for net_b, x_b, where_b in stubs:
            if where_a == "upper" and where_b == "lower" and net_a != net_b and abs(x_a - x_b) < 0.4:
                above.setdefault(net_a, set()).add(net_b)

    # bands around the preamp nets
    band = {net for net in spans if net in BAND}
    for net in band:
        twin = BAND_TWINS.get(net)
        if twin in spans:
            spans[net] = (min(spans[net][0], spans[twin][0]), max(spans[net][1], spans[twin][1]))
    if band:
        band_low = min(spans[net][0] for net in band)
        band_high = max(spans[net][1] for net in band)
        sides = {}
        for net, _, where in stubs:
            sides.setdefault(net, set()).add(where)
        for net, where in sides.items():
            if net in band or net in STATIC:
                continue
            spans[net] = (min(spans[net][0], band_low), max(spans[net][1], band_high))
            if where == {"lower"}:
                above.setdefault("shield_low", set()).add(net)
            else:
                above.setdefault(net, set()).add("shield_high")
        spans["shield_low"] = spans["shield_high"] = (band_low, band_high)

        # Band nets that rise from a lower channel lie lowest, so that their risers cross no
        # other band net: preamp 2's outputs swing in the compare phase.
        for net in band & set(from_below):
            for other in band - set(from_below):
                above.setdefault(other, set()).add(net)
        above.setdefault("shield_high", set()).update(band)
        for other in band:
            above.setdefault(other, set()).add("shield_low")
    packed = pack_tracks(spans, above)
    if packed is None:
        return None
    track_of, count = packed
    top = TRACK_START + (count - 1) * TRACK_PITCH
    upper_base = top + TRACK_START
    drops = []
    for net, x, where in stubs:
        track = TRACK_START + track_of[net] * TRACK_PITCH
        if where == "lower":
            drops.append((net, x, 0.0, track + 0.2))
        else:
            drops.append((net, x, track - 0.2, upper_base))
    if drops_meet(drops):
        return None
    return {"spans": spans, "track_of": track_of, "count": count, "upper_base": upper_base}


def draw(library, pdk_root):
    cell = library.new_cell("samref_cmp")
    mos, mim = read_schematic()
    placed = [name.rstrip("'") for pair in PAIRS for _, plan in pair for name in plan.split()]
    for pair in PAIRS:
        for _, plan in pair:
            for name in plan.split():
                if name.endswith("'"):
                    kind, lvt, w, length, drain, gate, source = mos[name.rstrip("'")]
                    mos[name] = (kind, lvt, w, length, source, gate, drain)
    if sorted(placed) != sorted(name for name in mos if not name.endswith("'")) or sorted(MIM_ORDER) != sorted(mim):
        raise ValueError("samref_cmp: the drawing's devices differ from the schematic's")

    # PLACEMENT
    rows = []
    for pair in PAIRS:
        for face, (kind, plan) in zip((1, -1), pair):
            places, right = place_row(plan.split(), mos)
            height = max(mos[name][2] for name, _ in places)
            rows.append({"kind": kind, "face": face, "names": plan.split(), "places": places,
                         "right": right, "height": height})
    for index, row in enumerate(rows):
        row["align"], row["extra"] = 0.0, None
        if index % 2 and index // 2 in AXES:
            row["extra"] = {name: 2 * AXIS_SPREAD for name in row["names"] if name in SPREAD_AFTER}
            row["places"], row["right"] = place_row(row["names"], mos, extra=row["extra"])
        if index % 2 and index // 2 in SECOND_AXIS:
            lower, upper, before = SECOND_AXIS[index // 2]
            first_lower, first_upper = AXES[index // 2]
            places_lower, places_upper = dict(rows[index - 1]["places"]), dict(row["places"])
            lower_span = places_lower[lower] - places_lower[first_lower]
            upper_span = places_upper[upper] - places_upper[first_upper]
            gap = round(upper_span - lower_span, 3)
            if gap < 0:
                raise ValueError("samref_cmp: preamp 2's upper switches lie left of its axis")
            rows[index - 1]["places"], rows[index - 1]["right"] = place_row(rows[index - 1]["names"], mos,
                                                                            extra={before: gap})
            rows[index - 1]["stubs"] = row_stubs(rows[index - 1], mos)
        if index % 2 and index // 2 in AXES:
            lower, upper = AXES[index // 2]
            lower_x = dict(rows[index - 1]["places"])[lower] + device_width(mos[lower])
            upper_x = dict(row["places"])[upper] + device_width(mos[upper])
            row["align"] = round(lower_x - upper_x - AXIS_SPREAD, 3)
            row["places"], row["right"] = place_row(row["names"], mos, row["align"], row["extra"])
        row["stubs"] = row_stubs(row, mos)

    # RISERS
    # Nets seen in more than one channel, or on a capacitor, rise on met3 between the
    # channels, each as near its middle terminal as the other risers allow, so that its
    # tracks stay short. Risers of capacitor nets keep clear of the plates' tabs.
    channels_of = {}
    for index, row in enumerate(rows):
        for net, _, _ in row["stubs"]:
            channels_of.setdefault(net, set()).add(index // 2)
    mim_nets = set(LINES) - {"vss"}
    risen = sorted(net for net, where in channels_of.items() if len(where) > 1 or net in mim_nets)
    keep_out = []
    for k, name in enumerate(MIM_ORDER):
        w = mim[name][2]
        x0 = k * MIM_PITCH + (MIM_PITCH - w) / 2
        keep_out += [(x0 - 1.2, x0), (x0 + w / 2 - 0.5, x0 + w / 2 + 0.5)]
    # A switching riser stands clear of every band that it passes.
    band_x = {}
    for index, row in enumerate(rows):
        for net, x, _ in row["stubs"]:
            if net in BAND:
                low, high = band_x.get(index // 2, (x, x))
                band_x[index // 2] = (min(low, x), max(high, x))
    riser_x, taken = {}, []
    for net in sorted(risen, key=lambda name: (-len(channels_of[name]), name)):
        xs = sorted(x for row in rows for name, x, _ in row["stubs"] if name == net)
        middle = xs[len(xs) // 2]
        low, high = min(channels_of[net]), (len(PAIRS) if net in mim_nets else max(channels_of[net]))
        banned = [band_x[channel] for channel in range(low, high + 1)
                  if channel in band_x and net not in BAND and net not in STATIC]
        candidates = sorted({round(middle + 0.05 * k, 3) for k in range(-1600, 1601)}, key=lambda x: abs(x - middle))
        for x in candidates:
            if net in mim_nets and any(a - 0.6 < x < b + 0.6 for a, b in keep_out):
                continue
            if any(a - BAND_CLEAR < x < b + BAND_CLEAR for a, b in banned):
                continue
            if all(abs(x - other) >= (QUIET if net in SENSITIVE or other_net in SENSITIVE else RISER_PITCH)
                   or high < other_low or low > other_high
                   for other, other_low, other_high, other_net in taken):
                riser_x[net] = x
                taken.append((x, low, high, net))
                break
        else:
            raise ValueError(f"samref_cmp: no place for the riser of {net}")
    right = max(row["right"] for row in rows) + max(SHIFTS) - min(SHIFTS)
    vdd_spine = right + 1.2
    vss_spine = -3.0

    # CHANNELS
    # The upper row of a channel is moved along until no drops of two nets meet.
    plans = []
    for pair in range(len(PAIRS)):
        lower, upper = rows[2 * pair], rows[2 * pair + 1]
        for shift in ([0.0] if pair in AXES else SHIFTS):
            upper["places"], upper["right"] = place_row(upper["names"], mos, upper["align"] + shift, upper["extra"])
            upper["stubs"] = row_stubs(upper, mos)
            plan = plan_channel(lower, upper, riser_x,
                                {net for net in riser_x if min(channels_of[net]) < pair <= max(channels_of[net])})
            if plan is not None:
                break
        else:
            raise ValueError(f"samref_cmp: drops meet in channel {pair} at every shift")
        plans.append(plan)

    # VERTICAL POSITIONS
    # A lower row's base is its top diffusion edge, an upper row's its bottom edge.
    y = 0.0
    for pair, plan in enumerate(plans):
        lower, upper = rows[2 * pair], rows[2 * pair + 1]
        lower["base"] = round(y + RAIL[1] + lower["height"] + 0.3, 3)
        upper["base"] = round(lower["base"] + plan["upper_base"], 3)
        plan["track_y"] = {net: lower["base"] + TRACK_START + k * TRACK_PITCH for net, k in plan["track_of"].items()}
        y = upper["base"] + upper["height"] + RAIL[1] + 0.3 + 0.7

    # DEVICES, IMPLANTS, WELLS, RAILS
    riser_span = {}
    for index, row in enumerate(rows):
        frame = Frame(cell, row["base"], row["face"])
        height = row["height"]
        rail = "vdd" if row["kind"] == "p" else "vss"
        rail_v = height + RAIL[1] + 0.1
        stubs = []
        for name, x in row["places"]:
            draw_mos(frame, x, mos[name], rail, rail_v, stubs)

        # implants: the row's diffusion type, lvtn over each lvt group
        diffusion = "psdm" if row["kind"] == "p" else "nsdm"
        left, end = row["places"][0][1] - 0.6, row["right"] + 0.6
        frame.box(diffusion, left + 0.25, -0.125, end - 0.25, height + 0.125)
        group = []
        for name, x in row["places"] + [(None, None)]:
            if name is not None and mos[name][1]:
                group.append((name, x))
                continue
            if group:
                x0 = group[0][1]
                x1 = group[-1][1] + device_width(mos[group[-1][0]])
                frame.box("lvtn", x0 - 0.2, -0.2, x1 + 0.2, height + 0.2)
                group = []

        # tap rail on the far side, and the n-well over a PMOS row and its rail
        tap = "nsdm" if row["kind"] == "p" else "psdm"
        frame.box(tap, left + 0.05, height + RAIL[0] - 0.125, end, height + RAIL[1] + 0.125)
        frame.box("tap", left + 0.25, height + RAIL[0], end - 0.2, height + RAIL[1])
        frame.box("li1", left + 0.29, height + RAIL[0] + 0.04, end - 0.24, height + RAIL[1] - 0.04)
        frame.cuts("licon", left + 0.35, height + RAIL[0] + 0.12, end - 0.3, height + RAIL[1] - 0.12, 0.17, 0.34)
        frame.cuts("mcon", left + 0.35, height + RAIL[0] + 0.12, end - 0.3, height + RAIL[1] - 0.12, 0.17, 0.36)
        if row["kind"] == "p":
            frame.box("nwell", left - 0.3, -0.3, end + 0.3, height + RAIL[1] + 0.3)
            frame.box("met1", left + 0.25, height + RAIL[0] - 0.1, vdd_spine + 0.3, height + RAIL[1] + 0.1)
        else:
            frame.box("met1", vss_spine - 0.3, height + RAIL[0] - 0.1, end, height + RAIL[1] + 0.1)
        row["rail_y"] = frame.y(height + (RAIL[0] + RAIL[1]) / 2)

        # Drops to the tracks. Drops of one net from both rows can land closer than met1's
        # spacing; they are then joined on the track, and within a via's spacing one via
        # serves both.
        plan = plans[index // 2]
        for net, x, y_end in stubs:
            track_y = plan["track_y"][net]
            box(cell, "met1", x - 0.13, min(y_end, track_y - 0.2), x + 0.13, max(y_end, track_y + 0.2))
            landed = plan.setdefault("vias", [])
            near = [other for other, other_y in landed if other_y == track_y and abs(x - other) < 0.45]
            for other in near:
                box(cell, "met1", min(x, other) - 0.13, track_y - 0.2, max(x, other) + 0.13, track_y + 0.2)
            if not any(abs(x - other) < 0.32 for other in near):
                via(cell, x, track_y)
            landed.append((x, track_y))

    # TRACKS
    # Shields run on to the VSS spine.
    for plan in plans:
        for net, (x0, x1) in plan["spans"].items():
            track_y = plan["track_y"][net]
            if net in SHIELDS:
                box(cell, "met2", vss_spine - 0.3, track_y - 0.2, x1, track_y + 0.2)
                via(cell, vss_spine, track_y)
                continue
            box(cell, "met2", x0, track_y - 0.2, x1, track_y + 0.2)
            if net in riser_x:
                via2(cell, riser_x[net], track_y)
                riser_span.setdefault(net, []).append(track_y)
            if net in PORTS:
                label(cell, "met2", net, x0 + 0.2, track_y)

    # SUPPLY SPINES
    p_rails = [row["rail_y"] for row in rows if row["kind"] == "p"]
    n_rails = [row["rail_y"] for row in rows if row["kind"] == "n"]
    box(cell, "met1", vdd_spine - 0.3, min(p_rails) - 0.3, vdd_spine + 0.3, max(p_rails) + 0.3)
    label(cell, "met1", "vdd", vdd_spine, p_rails[0])
    box(cell, "met1", vss_spine - 0.3, min(n_rails) - 0.3, vss_spine + 0.3, y + 1.0 + len(LINES) * 0.8)
    label(cell, "met1", "vss", vss_spine, n_rails[0])

    # CAPACITORS
    # Met2 lines under the row of units, one a net; every plate reaches its line, and the
    # line its net's riser. The shields reach the VSS spine.
    line_pitch = 0.8
    line_y = [y + 1.0 + k * line_pitch for k in range(len(LINES))]
    net_y = {net: line_y[k] for k, net in enumerate(LINES) if net != "vss"}
    unit_y0 = line_y[-1] + 2.5                     # unrelated met3 keeps 1.34 um from capm
    tallest = max(value[3] for value in mim.values())
    left = vss_spine - 0.3
    far = max(riser_x[net] for net in net_y) + 0.5
    for k, name in enumerate(MIM_ORDER):
        top_net, bottom_net, w, length = mim[name]
        x0 = k * MIM_PITCH + (MIM_PITCH - w) / 2
        draw_mim(cell, x0, unit_y0 + (tallest - length) / 2, w, length, net_y[bottom_net], net_y[top_net])
        far = max(far, x0 + w + 0.5)
    for net, line in zip(LINES, line_y):
        box(cell, "met2", left, line - 0.2, far, line + 0.2)
        if net == "vss":
            via(cell, vss_spine, line)
        else:
            via2(cell, riser_x[net], line)
            riser_span.setdefault(net, []).append(line)

    # RISERS
    for net, ys in riser_span.items():
        x = riser_x[net]
        box(cell, "met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        if net in PORTS:
            label(cell, "met3", net, x, min(ys))
    return cell


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw_mim(cell, x0, y0, w, length, bottom_line, top_line):
    """MIM unit with its lower left corner at (x0, y0), its plates taken down to their lines."""
    x1, y1 = x0 + w, y0 + length
    box(cell, "capm", x0, y0, x1, y1)
    box(cell, "met3", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    cuts(cell, "via3", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 0.2, 1.0)
    box(cell, "met4", x0, y0, x1, y1)

    # Bottom plate: a met3 tab down the left edge to its line; via2 may not lie under capm.
    box(cell, "met3", x0 - 1.2, bottom_line - 0.4, x0, y0)
    for dx in (-0.85, -0.35):
        via2(cell, x0 + dx, bottom_line)

    # top plate: met4 down past the bottom plate to a met3 island on its line
    middle = (x0 + x1) / 2
    box(cell, "met4", middle - 0.5, top_line - 0.4, middle + 0.5, y0 + 0.5)
    box(cell, "met3", middle - 0.4, top_line - 0.4, middle + 0.4, top_line + 0.4)
    box(cell, "via3", middle - 0.1, top_line - 0.1, middle + 0.1, top_line + 0.1)
    via2(cell, middle, top_line)
