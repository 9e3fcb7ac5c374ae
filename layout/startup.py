"""Draws samref_startup: start-up, supply-drop reset and power-down of the core."""

import gdstk

from drawing import box, cuts, label

STRIP = 0.5                   # source and drain diffusion
GAP = 0.7                     # diffusion to diffusion within a row
TRACK_PITCH = 0.8
TRACK_START = 1.3             # first track centre from the diffusion edge
RAIL = (0.4, 0.81)            # tap beyond the row's tallest device
WELL_SPACE = 1.3

# DEVICES
# name: (type, lvt, w, l, fingers, drain, gate, source)
DEVICES = {
    "xcm": ("p", False, 0.42, 4, 1, "cm", "cm", "vdd"),
    "xcp": ("p", False, 0.42, 4, 1, "cz", "cm", "vdd"),
    "xinp": ("p", False, 0.42, 1, 1, "enb", "en", "vdd"),
    "xsg": ("p", False, 0.42, 1, 1, "vg", "en", "vdd"),
    "xyi": ("p", False, 0.42, 1, 1, "yb", "y", "vdd"),
    "xrt": ("p", False, 0.42, 1, 1, "rt", "yb", "vdd"),
    "xrp": ("p", False, 0.42, 4, 1, "rp", "rp", "rt"),
    "xhd": ("p", True, 0.42, 1, 1, "x", "x", "vdd"),
    "xdet": ("p", False, 0.42, 4, 1, "y", "vdd", "x"),
    "xns": ("n", False, 3.3, 4, 1, "sense", "out", "vss"),
    "xni": ("n", True, 1.68, 4, 1, "out", "sense", "vdd"),
    "xco": ("n", False, 0.42, 4, 1, "cm", "out", "vss"),
    "xcd": ("n", False, 4.2, 20, 1, "cz", "da", "vss"),
    "xcf": ("n", False, 0.42, 1, 1, "out", "cz", "da"),
    "xdc": ("n", True, 5.0, 1, 2, "out", "out", "vg"),
    "xbl": ("n", False, 0.42, 4, 1, "x", "y", "vdd"),
    "xyn": ("n", False, 0.42, 1, 1, "yb", "y", "vss"),
    "xyh": ("n", False, 0.42, 8, 1, "y", "yb", "vss"),
    "xrn": ("n", False, 0.42, 4, 1, "rp", "rp", "vss"),
    "xclr": ("n", False, 0.42, 4, 1, "y", "rp", "vss"),
    "xdis": ("n", False, 0.42, 4, 1, "out", "y", "vss"),
    "xsy": ("n", False, 0.42, 1, 1, "sense", "y", "vss"),
    "xinn": ("n", False, 0.42, 1, 1, "enb", "en", "vss"),
    "xss": ("n", False, 0.42, 1, 1, "sense", "enb", "vss"),
    "xso": ("n", False, 0.42, 1, 1, "out", "enb", "vss"),
    "xsr": ("n", False, 0.42, 1, 1, "vref", "enb", "vss"),
    "xnc": ("n", False, 3.3, 4, 2, "nh", "out", "vss"),
    "xnh": ("n", False, 0.42, 15, 1, "sense", "vref", "nh"),
}

# ROWS
# Bottom to top. A row's terminals face its channel (+1 up, -1 down), and its tap rail lies
# on the far side; rows that meet back to back share one rail. Entries are devices, "|" a
# well break, "xtap" the hold well's tie and "chain" the pull-up chain.
ROWS = [
    ("p", +1, "xhd xdet xtap | xyi xrt xrp"),
    ("n", -1, "xyh xbl xyn"),
    ("n", +1, "xcd xrn xnc"),
    ("n", -1, "xss xsr xinn xsy xdis xclr xnh"),
    ("n", +1, "xns xdc xco xni xcf xso"),
    ("p", -1, "chain xcm xcp xinp xsg"),
]
HOLD_WELL = ("xhd", "xdet", "xtap")    # n-well on X

PORTS = ("vdd", "en", "out", "da", "vg", "vref", "vss")
PROBED = ("y",)                        # inner nets that benches probe

# PULL-UP CHAIN
CHAIN_LENGTH = 15.0
CHAIN_END = 0.6                        # diffusion beyond the gate
CHAIN_PITCH = 1.0
CHAIN_W = 0.42
CHAIN_LEGS = 8
CHAIN_TOP = (CHAIN_LEGS - 1) * CHAIN_PITCH + CHAIN_W

# MIM
MIM_SIDE = 22.0


class Frame:
    """A row's frame: u along the row, v from the channel-side diffusion edge into the row."""

    def __init__(self, cell, base, face):
        self.cell, self.base, self.face = cell, base, face

    def y(self, v):
        return self.base - self.face * v

    def box(self, layer, x0, v0, x1, v1):
        box(self.cell, layer, x0, self.y(v0), x1, self.y(v1))

    def cuts(self, layer, x0, v0, x1, v1, size, pitch):
        y0, y1 = sorted((self.y(v0), self.y(v1)))
        cuts(self.cell, layer, x0, y0, x1, y1, size, pitch)


def device_width(name):
    if name == "chain":
        return 2 * CHAIN_END + CHAIN_LENGTH + 1.3
    if name == "xtap":
        return 0.41
    _, _, _, length, fingers, *_ = DEVICES[name]
    return fingers * (length + STRIP) + STRIP


def device_height(name):
    if name == "chain":
        return CHAIN_TOP + 0.6
    if name == "xtap":
        return 0.42
    return DEVICES[name][2]


def draw_mos(frame, x0, name, rail_net, rail_v, stubs):
    """One transistor; appends (net, x, v) for every terminal taken to the channel."""
    kind, lvt, w, length, fingers, drain, gate, source = DEVICES[name]
    width = device_width(name)
    frame.box("diff", x0, 0, x0 + width, w)
    if lvt:
        frame.box("lvtn", x0 - 0.2, -0.2, x0 + width + 0.2, w + 0.2)

    # sources and drains
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    for index, net in enumerate(nets):
        middle = x0 + index * (STRIP + length) + STRIP / 2
        frame.cuts("licon", middle - 0.085, 0.06, middle + 0.085, w - 0.06, 0.17, 0.34)
        frame.box("li1", middle - 0.165, 0, middle + 0.165, w)
        frame.cuts("mcon", middle - 0.085, 0.06, middle + 0.085, w - 0.06, 0.17, 0.36)
        if net == rail_net:
            frame.box("met1", middle - 0.13, 0, middle + 0.13, rail_v)
        else:
            frame.box("met1", middle - 0.13, 0, middle + 0.13, w)
            stubs.append((net, middle, w))

    # gates, contacted on the channel side and joined in li1
    first = x0 + STRIP
    last = x0 + fingers * (STRIP + length)
    frame.box("npc", first, -0.72, last, -0.35)
    frame.box("li1", first + 0.02, -0.70, last - 0.02, -0.37)
    for index in range(fingers):
        gx = x0 + STRIP + index * (STRIP + length)
        frame.box("poly", gx, -0.75, gx + length, w + 0.13)
        frame.cuts("licon", gx + 0.1, -0.62, gx + length - 0.1, -0.45, 0.17, 0.34)
    centre = first + length / 2
    frame.box("mcon", centre - 0.085, -0.62, centre + 0.085, -0.45)
    frame.box("met1", centre - 0.13, -0.45 + 0.06, centre + 0.13, -0.62 - 0.06)
    stubs.append((gate, centre, -0.45 + 0.06))


def draw_chain(frame, x0, stubs):
    """Eight 0.42/15 PMOS legs in series, joined by diffusion at alternate ends."""
    gate_left = x0 + 0.6 + CHAIN_END
    gate_right = gate_left + CHAIN_LENGTH
    left, right = gate_left - CHAIN_END, gate_right + CHAIN_END

    # legs and bends
    for leg in range(CHAIN_LEGS):
        v0 = leg * CHAIN_PITCH
        frame.box("diff", left, v0, right, v0 + CHAIN_W)
    for leg in range(CHAIN_LEGS - 1):
        v0, v1 = leg * CHAIN_PITCH, (leg + 1) * CHAIN_PITCH + CHAIN_W
        if leg % 2 == 0:
            frame.box("diff", right - CHAIN_W, v0, right, v1)
        else:
            frame.box("diff", left, v0, left + CHAIN_W, v1)

    # first leg's gate (EN's inverse), contacted on the channel side
    frame.box("poly", gate_left, -0.75, gate_right, CHAIN_W + 0.13)
    frame.box("npc", gate_left, -0.72, gate_left + 1.0, -0.35)
    frame.box("licon", gate_left + 0.2, -0.62, gate_left + 0.37, -0.45)
    frame.box("li1", gate_left + 0.02, -0.70, gate_left + 0.98, -0.37)
    middle = gate_left + 0.7
    frame.box("mcon", middle - 0.085, -0.62, middle + 0.085, -0.45)
    frame.box("met1", middle - 0.13, -0.39, middle + 0.13, -0.68)
    stubs.append(("enb", middle, -0.39))

    # Legs 2 to 8 share one gate on VSS, contacted above the last leg and taken down
    # to the channel past the right-hand bends.
    top = CHAIN_TOP
    frame.box("poly", gate_left, CHAIN_PITCH - 0.13, gate_right, top + 0.6)
    frame.box("npc", gate_right - 1.0, top + 0.23, gate_right, top + 0.6)
    frame.box("licon", gate_right - 0.37, top + 0.33, gate_right - 0.2, top + 0.5)
    frame.box("li1", gate_right - 0.98, top + 0.25, gate_right - 0.02, top + 0.58)
    frame.box("mcon", gate_right - 0.37, top + 0.33, gate_right - 0.2, top + 0.5)
    down = right + 0.5
    frame.box("met1", gate_right - 0.43, top + 0.27, down + 0.13, top + 0.56)
    frame.box("met1", down - 0.13, top + 0.56, down + 0.13, 0)
    stubs.append(("vss", down, 0))

    # ends: VDD on the first leg, SENSE on the last, both on the left
    for leg, net in ((0, "vdd"), (CHAIN_LEGS - 1, "sense")):
        v0 = leg * CHAIN_PITCH
        middle = left + 0.3
        frame.box("licon", middle - 0.085, v0 + 0.125, middle + 0.085, v0 + 0.295)
        frame.box("li1", middle - 0.165, v0 + 0.045, middle + 0.165, v0 + 0.375)
        frame.box("mcon", middle - 0.085, v0 + 0.125, middle + 0.085, v0 + 0.295)
    frame.box("met1", left + 0.17, 0.065, left + 0.43, 0.355)
    stubs.append(("vdd", left + 0.3, 0.355))
    sense_v = (CHAIN_LEGS - 1) * CHAIN_PITCH
    frame.box("met1", left - 0.6, sense_v + 0.065, left + 0.43, sense_v + 0.355)
    frame.box("met1", left - 0.6, sense_v + 0.355, left - 0.34, 0)
    stubs.append(("sense", left - 0.47, 0))


def draw_hold_tap(frame, x0, stubs):
    """N-tap of the hold well, on X."""
    frame.box("tap", x0, 0, x0 + 0.41, 0.42)
    frame.box("licon", x0 + 0.12, 0.125, x0 + 0.29, 0.295)
    frame.box("li1", x0 + 0.04, 0.045, x0 + 0.37, 0.375)
    frame.box("mcon", x0 + 0.12, 0.125, x0 + 0.29, 0.295)
    frame.box("met1", x0 + 0.075, 0.42, x0 + 0.335, 0.065)
    stubs.append(("x", x0 + 0.205, 0.42))


def draw(library, pdk_root):
    cell = library.new_cell("samref_startup")

    # PLACEMENT
    rows = []
    for kind, face, plan in ROWS:
        x, places = 0.0, []
        for name in plan.split():
            if name == "|":
                x += WELL_SPACE + 1.0
                continue
            places.append((name, x))
            x += device_width(name) + GAP
        height = max(device_height(name) for name, _ in places)
        rows.append({"kind": kind, "face": face, "places": places, "height": height,
                     "right": x - GAP})
    right = max(row["right"] for row in rows)

    # CHANNELS
    # Rows 0 and 1, 2 and 3, 4 and 5 face one channel each.
    channel_nets = []
    for pair in range(3):
        nets = set()
        for row in rows[2 * pair:2 * pair + 2]:
            for name, _ in row["places"]:
                if name == "chain":
                    nets |= {"vdd", "enb", "sense", "vss"}
                elif name == "xtap":
                    nets.add("x")
                else:
                    _, _, _, _, _, drain, gate, source = DEVICES[name]
                    for net in (drain, gate, source):
                        if net != ("vdd" if row["kind"] == "p" else "vss") or name in HOLD_WELL:
                            nets.add(net)
        channel_nets.append(nets)

    # TRACKS
    # A dry run places the drops; nets are then packed onto shared tracks, those of the
    # lower row's drops lowest.
    spread = {}
    for channel, nets in enumerate(channel_nets):
        for net in nets:
            spread.setdefault(net, []).append(channel)
    signals = sorted(net for net, where in spread.items() if len(where) > 1 and net not in ("vdd", "vss"))
    vdd_spine = right + 1.2
    vss_spine = -3.0
    spine_x = {net: vdd_spine + 1.0 + k * TRACK_PITCH for k, net in enumerate(signals)}
    spine_x["vdd"] = vdd_spine
    spine_x["vss"] = vss_spine
    for row in rows:
        row["base"] = 0.0
    dry = draw_devices(gdstk.Cell("dry"), rows)
    plans = [pack_tracks(dry[channel], spine_x) for channel in range(3)]

    # VERTICAL POSITIONS
    # Bases are the channel-side diffusion edges.
    y = 0.0
    for pair in range(3):
        lower, upper = rows[2 * pair], rows[2 * pair + 1]
        if pair == 0:
            y = lower["height"] + RAIL[1] + 0.4
        else:
            y += lower["height"] + RAIL[1] + RAIL[0] + rows[2 * pair - 1]["height"]
            y = round(y, 3)
        lower["base"] = y
        count = max(plans[pair][0].values()) + 1
        upper["base"] = round(y + 2 * TRACK_START + (count - 1) * TRACK_PITCH, 3)
        y = upper["base"]

    stubs = draw_devices(cell, rows)

    # RAILS
    for index, row in enumerate(rows):
        if index in (2, 4):
            continue                   # shared with the row below
        frame = Frame(cell, row["base"], row["face"])
        height = row["height"]
        start = row["rail_from"]
        end = right + 0.6
        if row["kind"] == "p":
            frame.box("nsdm", start + 0.05, height + RAIL[0] - 0.125, end, height + RAIL[1] + 0.125)
            frame.box("nwell", start, height - 0.3, end + 0.3, height + RAIL[1] + 0.3)
            metal_end = vdd_spine + 0.3
        else:
            frame.box("psdm", start + 0.05, height + RAIL[0] - 0.125, end, height + RAIL[1] + 0.125)
            metal_end = end
        frame.box("tap", start + 0.25, height + RAIL[0], end - 0.2, height + RAIL[1])
        frame.box("li1", start + 0.29, height + RAIL[0] + 0.04, end - 0.24, height + RAIL[1] - 0.04)
        frame.cuts("licon", start + 0.35, height + RAIL[0] + 0.12, end - 0.3, height + RAIL[1] - 0.12, 0.17, 0.34)
        frame.cuts("mcon", start + 0.35, height + RAIL[0] + 0.12, end - 0.3, height + RAIL[1] - 0.12, 0.17, 0.36)
        if row["kind"] == "p":
            frame.box("met1", start + 0.25, height + RAIL[0] - 0.1, metal_end, height + RAIL[1] + 0.1)
        else:
            frame.box("met1", vss_spine - 0.3, height + RAIL[0] - 0.1, metal_end, height + RAIL[1] + 0.1)
        row["rail_y"] = frame.y(height + (RAIL[0] + RAIL[1]) / 2)

    # TRACKS AND SPINES
    spine_span = {}
    tracks = {}
    for channel in range(3):
        track_of, spans = plans[channel]
        base = rows[2 * channel]["base"]
        track_y = {net: base + TRACK_START + k * TRACK_PITCH for net, k in track_of.items()}
        for net, (x0, x1) in spans.items():
            if net in spine_x:
                via(cell, spine_x[net], track_y[net])
                spine_span.setdefault(net, []).append(track_y[net])
            box(cell, "met2", x0, track_y[net] - 0.2, x1, track_y[net] + 0.2)
            tracks[channel, net] = (track_y[net], x0, x1)
            if net in PORTS + PROBED and net not in ("vdd", "vss"):
                label(cell, "met2", net, x0 + 0.2, track_y[net])
        drops = []
        for net, x, y_end, face in stubs[channel]:
            target = track_y[net] + face * 0.2
            box(cell, "met1", x - 0.13, y_end, x + 0.13, target)
            via(cell, x, track_y[net])
            drops.append((net, x, min(y_end, target), max(y_end, target)))
        check_drops(drops)

    for net, ys in spine_span.items():
        if net in ("vdd", "vss"):
            continue
        x = spine_x[net]
        box(cell, "met1", x - 0.13, min(ys) - 0.2, x + 0.13, max(ys) + 0.2)
    low_rail, high_rail = rows[0]["rail_y"], rows[5]["rail_y"]
    box(cell, "met1", vdd_spine - 0.3, low_rail - 0.3, vdd_spine + 0.3, high_rail + 0.3)
    label(cell, "met1", "vdd", vdd_spine, low_rail)
    vss_rails = [rows[1]["rail_y"], rows[3]["rail_y"]]
    box(cell, "met1", vss_spine - 0.3, min(vss_rails + spine_span.get("vss", [])) - 0.3,
        vss_spine + 0.3, max(vss_rails + spine_span.get("vss", [])) + 0.3)
    label(cell, "met1", "vss", vss_spine, vss_rails[0])

    # MIM
    # CX over the rows above the lowest channel, its top plate brought down to X's
    # track there and its bottom plate out to the VSS spine
    ground_y = rows[1]["rail_y"]
    x_y, x_from, _ = tracks[0, "x"]
    draw_mim(cell, vss_spine + 1.0, ground_y, vss_spine, x_from + 0.5, x_y)
    return cell


def draw_devices(cell, rows):
    """Every row's devices, implants and wells; returns each channel's drops."""
    stubs = [[] for _ in range(3)]
    for index, row in enumerate(rows):
        frame = Frame(cell, row["base"], row["face"])
        rail_net = "vdd" if row["kind"] == "p" else "vss"
        rail_v = row["height"] + RAIL[1] + 0.1
        channel_stubs = []
        for name, x in row["places"]:
            if name == "chain":
                draw_chain(frame, x, channel_stubs)
            elif name == "xtap":
                draw_hold_tap(frame, x, channel_stubs)
            else:
                own_rail = None if name in HOLD_WELL else rail_net
                draw_mos(frame, x, name, own_rail, rail_v, channel_stubs)
        stubs[index // 2] += [(net, x, frame.y(v), row["face"]) for net, x, v in channel_stubs]

        # implants and wells
        diffusion = "psdm" if row["kind"] == "p" else "nsdm"
        groups = [[]]
        for name, x in row["places"]:
            if groups[-1] and (name in HOLD_WELL) != (groups[-1][-1][0] in HOLD_WELL):
                groups.append([])
            groups[-1].append((name, x))
        for group in groups:
            x0 = group[0][1]
            x1 = group[-1][1] + device_width(group[-1][0])
            hold = group[0][0] in HOLD_WELL
            if hold:
                tap_x = dict(group)["xtap"]
                frame.box("psdm", x0 - 0.35, -0.125, tap_x - 0.2, row["height"] + 0.125)
                frame.box("nsdm", tap_x - 0.2, -0.125, x1 + 0.35, row["height"] + 0.125)
            else:
                frame.box(diffusion, x0 - 0.35, -0.125, x1 + 0.35, row["height"] + 0.125)
            if row["kind"] == "p":
                top = row["height"] + (0.3 if hold else RAIL[1] + 0.3)
                frame.box("nwell", x0 - 0.6, -0.3, x1 + 0.6, top)
        row["rail_from"] = groups[-1][0][1] - 0.6 if row["kind"] == "p" else -2.0
    return stubs


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def pack_tracks(stubs, spine_x):
    """Track index and span of every net in a channel."""
    def weight(net):
        faces = [face for name, _, _, face in stubs if name == net]
        return sum(1 for face in faces if face < 0) / len(faces)

    spans = {}
    for net in {name for name, _, _, _ in stubs}:
        xs = [x for name, x, _, _ in stubs if name == net]
        if net in spine_x:
            xs.append(spine_x[net])
        spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
    track_of, taken = {}, []
    for net in sorted(spans, key=lambda name: (weight(name), spans[name][0], name)):
        x0, x1 = spans[net]
        if not taken or any(x0 < end + 0.6 and start < x1 + 0.6 for start, end in taken[-1]):
            taken.append([])
        taken[-1].append((x0, x1))
        track_of[net] = len(taken) - 1
    return track_of, spans


def check_drops(drops):
    """Stops the build where met1 drops of two nets in one channel come within 0.14 um."""
    for k, (net_a, x_a, low_a, high_a) in enumerate(drops):
        for net_b, x_b, low_b, high_b in drops[k + 1:]:
            apart_x = abs(x_a - x_b) >= 0.4
            apart_y = low_b > high_a + 0.14 or low_a > high_b + 0.14
            if net_a != net_b and not (apart_x or apart_y):
                raise ValueError(f"drops of {net_a} and {net_b} meet near x {x_a:.2f}")


def draw_mim(cell, x0, y0, ground_x, landing_x, landing_y):
    """22 by 22 um MIM; lower left corner of the top plate at (x0, y0)."""
    x1, y1 = x0 + MIM_SIDE, y0 + MIM_SIDE
    box(cell, "capm", x0, y0, x1, y1)
    box(cell, "met3", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    cuts(cell, "via3", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 0.2, 1.0)
    box(cell, "met4", x0, y0, x1, y1)

    # bottom plate to the spine
    box(cell, "met3", ground_x - 0.4, y0 - 0.3, x0, y0 + 0.5)
    box(cell, "met2", ground_x - 0.3, y0 - 0.2, ground_x + 0.3, y0 + 0.4)
    box(cell, "via", ground_x - 0.075, y0 - 0.075, ground_x + 0.075, y0 + 0.075)
    box(cell, "via2", ground_x - 0.1, y0 + 0.0, ground_x + 0.1, y0 + 0.2)

    # top plate down to X
    box(cell, "met3", landing_x - 0.4, landing_y - 0.4, landing_x + 1.0, landing_y + 0.4)
    box(cell, "via2", landing_x - 0.1, landing_y - 0.1, landing_x + 0.1, landing_y + 0.1)
    box(cell, "via3", landing_x + 0.5, landing_y - 0.1, landing_x + 0.7, landing_y + 0.1)
    box(cell, "met4", landing_x + 0.2, landing_y - 0.4, landing_x + 1.0, y0 + 1.0)
