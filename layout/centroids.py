#!/usr/bin/env python3
"""Offsets between the centroids of the matched device groups of a drawn SAMREF block."""

import argparse
import itertools
import math
import os
import sys

import klayout.db as db

# SKY130 LAYERS
CONDUCTORS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
NWELL = (64, 20)
POLYRES = (66, 13)  # body of a poly resistor; only its heads conduct
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}
STACK = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")]

# MATCHED GROUPS
# element: what one device contributes (a pnp emitter, or a MOS gate); key: the
# terminal whose net names the group; groups: the labelled nets that must share a centroid
BLOCKS = {
    "samref_pnp": {"element": "emitter", "key": "emitter", "groups": ["e1", "e2"]},
    "samref_ota_pair": {"element": "gate", "key": "gate", "groups": ["ina", "inb"]},
    "samref_mirror": {"element": "gate", "key": "drain", "groups": ["vg", "d1", "d2", "d3"], "source": "vdd"},
    "samref_ota_load": {"element": "gate", "key": "drain", "groups": ["da", "out"], "source": "vss"},
    # A resistor group is the chain of bodies between two port nets; only bodies of
    # the matched unit's size (w, l) take part in the centroids
    "samref_res": {"element": "resistor", "groups": ["r1", "r2"],
                   "chains": {"r1": ("b", "e2"), "r2": ("t0", "e3")}, "unit": (1.41, 18.0)},
}


class CentroidError(Exception):
    pass


def polygon_moments(polygon):
    """Area, first and second moments of a simple polygon about the origin (shoelace), in um.

    Returns (A, Sx, Sy, Sxx, Syy, Sxy), the integrals of 1, x, y, x^2, y^2 and xy over it.
    """
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = sx = sy = sxx = syy = sxy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        sx += (x0 + x1) * cross
        sy += (y0 + y1) * cross
        sxx += (x0 * x0 + x0 * x1 + x1 * x1) * cross
        syy += (y0 * y0 + y0 * y1 + y1 * y1) * cross
        sxy += (x0 * y1 + 2 * x0 * y0 + 2 * x1 * y1 + x1 * y0) * cross
    if area == 0:
        raise CentroidError("a device element has no area")
    sign = 1 if area > 0 else -1
    return (sign * area / 2, sign * sx / 6, sign * sy / 6,
            sign * sxx / 12, sign * syy / 12, sign * sxy / 24)


def polygon_centroid(polygon):
    """Area and centroid of a simple polygon, in um."""
    area, sx, sy = polygon_moments(polygon)[:3]
    return area, sx / area, sy / area


def inner_point(polygon):
    """A point well inside a polygon, for probing its net."""
    box = polygon.bbox()
    centre = box.center()
    if polygon.inside(centre):
        return centre
    for edge in polygon.each_edge():
        middle = db.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
        for step in (0.02, -0.02):
            normal = db.DVector(-(edge.p2.y - edge.p1.y), edge.p2.x - edge.p1.x)
            trial = middle + normal * (step / normal.length())
            if polygon.inside(trial):
                return trial
    raise CentroidError(f"no inner point found in a polygon at {box}")


def read_ports(layout, top):
    """Port labels of the top cell only, with the metal each sits on."""
    ports = []
    for (number, datatype), metal in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports.append((text.string, metal, db.DPoint(text.x, text.y)))
    return ports


def extract(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    ports = read_ports(layout, top)
    top.flatten(True)

    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    network.threads = 1
    regions = {}
    for name, (number, datatype) in CONDUCTORS.items():
        regions[name] = network.make_polygon_layer(layout.layer(number, datatype), name)
    regions["nwell"] = network.make_polygon_layer(layout.layer(*NWELL), "nwell")
    # Diffusion is cut by the gates, so that source and drain stay apart, and a
    # resistor's body is cut from its poly, so that its two heads stay apart
    regions["sd"] = regions["diff"] - regions["poly"]
    regions["poly"] = regions["poly"] - network.make_polygon_layer(layout.layer(*POLYRES), "polyres")
    network.register(regions["sd"], "sd")
    for name in ["sd", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]:
        network.connect(regions[name])
    for lower, upper in STACK:
        network.connect(regions[lower], regions[upper])
    network.extract_netlist()

    def net_at(layer, point):
        net = network.probe_net(regions[layer], point)
        return None if net is None else net.cluster_id

    names = {}
    for text, metal, position in ports:
        cluster = net_at(metal, position)
        if cluster is None:
            raise CentroidError(f"{path}: label {text} does not sit on {metal}")
        names.setdefault(cluster, set()).add(text)
    shorted = {cluster: sorted(texts) for cluster, texts in names.items() if len(texts) > 1}
    if shorted:
        raise CentroidError(f"{path}: labels on one net: {list(shorted.values())}")
    names = {cluster: texts.pop() for cluster, texts in names.items()}
    return layout, top, regions, net_at, names


def elements(layout, top, regions, net_at, names, block):
    """Each device element with its area, centroid and the net named by the block's key."""
    unit = layout.dbu
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
            for name, spec in list(CONDUCTORS.items()) + [("nwell", NWELL)]}
    found = []
    if block["element"] == "emitter":
        emitters = (flat["diff"] & flat["nwell"]) - flat["poly"]
        for polygon in emitters.each():
            shape = polygon.to_dtype(unit)
            cluster = net_at("sd", inner_point(shape))
            found.append((shape, names.get(cluster)))
        return found

    if block["element"] == "resistor":
        return resistor_groups(layout, top, net_at, names, block, flat)[0]

    sd = flat["diff"] - flat["poly"]
    for polygon in (flat["poly"] & flat["diff"]).each():
        shape = polygon.to_dtype(unit)
        if block["key"] == "gate":
            found.append((shape, names.get(net_at("poly", inner_point(shape)))))
            continue
        sides = sd.interacting(db.Region(polygon))
        nets = {names.get(net_at("sd", inner_point(side.to_dtype(unit)))) for side in sides.each()}
        if len(sides) != 2:
            raise CentroidError(f"gate at {shape.bbox()} touches {len(sides)} diffusions, not 2")
        others = nets - {block["source"]}
        found.append((shape, others.pop() if len(others) == 1 else None))
    return found


def chain_walk(units, start, end, ports):
    """Units (indices) of the one series path from net start to net end through unnamed nets.

    units holds (net, net) for each resistor; a path may not pass another port net.
    """
    touching = {}
    for index, (first, second) in enumerate(units):
        touching.setdefault(first, []).append(index)
        touching.setdefault(second, []).append(index)
    paths = []
    for first in touching.get(start, []):
        path, net, previous = [first], start, first
        while True:
            a, b = units[previous]
            net = b if a == net else a
            if net == end:
                paths.append(path)
                break
            if net in ports or net is None:
                break
            onward = [index for index in touching[net] if index != previous]
            if len(onward) != 1:
                raise CentroidError(f"chain from {start} to {end} branches or ends at an unnamed net")
            previous = onward[0]
            if previous in path:
                raise CentroidError(f"chain from {start} to {end} runs in a loop")
            path.append(previous)
    if len(paths) != 1:
        raise CentroidError(f"{len(paths)} series paths from {start} to {end}, not 1")
    return paths[0]


def resistor_groups(layout, top, net_at, names, block, flat):
    """Matched-size bodies of each chain, with the chain's unit count and body area kept aside."""
    unit = layout.dbu
    heads = flat["poly"] - db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    bodies = flat["poly"] & db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    units, shapes = [], []
    for polygon in bodies.each():
        ends = heads.interacting(db.Region(polygon))
        if len(ends) != 2:
            raise CentroidError(f"resistor body at {polygon.to_dtype(unit).bbox()} touches {len(ends)} heads, not 2")
        nets = [net_at("poly", inner_point(end.to_dtype(unit))) for end in ends.each()]
        units.append(tuple(names.get(net, net) for net in nets))
        shapes.append(polygon.to_dtype(unit))
    ports = set(names.values())
    width, length = block["unit"]
    found, chains = [], {}
    for group, (start, end) in block["chains"].items():
        path = chain_walk(units, start, end, ports)
        sizes = [body_size(shapes[index]) for index in path]
        chains[group] = (len(path), sum(w * l for w, l in sizes))
        for index, (w, l) in zip(path, sizes):
            if abs(w - width) < 0.005 and abs(l - length) < 0.005:
                found.append((shapes[index], group))
    return found, chains


def drawn_chains(path, cell):
    """Unit count and body area (um2) of each chain of a resistor block, read from the GDS."""
    block = BLOCKS[cell]
    layout, top, regions, net_at, names = extract(path)
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
            for name, spec in CONDUCTORS.items()}
    return resistor_groups(layout, top, net_at, names, block, flat)[1]


def body_size(shape):
    """Width and length of a rectangular resistor body, length along its longer side."""
    box = shape.bbox()
    if abs(box.width() * box.height() - shape.area()) > 1e-6:
        raise CentroidError(f"resistor body at {box} is not a rectangle")
    return min(box.width(), box.height()), max(box.width(), box.height())


def centroids(path, cell):
    """Centroid, count and area of each group, and its moments for second_moment_spread."""
    if cell not in BLOCKS:
        raise CentroidError(f"no matched groups are defined for {cell}")
    block = BLOCKS[cell]
    layout, top, regions, net_at, names = extract(path)
    if top.name != cell:
        raise CentroidError(f"{path}: top cell is {top.name}, not {cell}")
    missing = set(block["groups"]) - set(names.values())
    if block["element"] == "resistor":
        missing = {net for chain in block["chains"].values() for net in chain} - set(names.values())
    if missing:
        raise CentroidError(f"{path}: no port label for {', '.join(sorted(missing))}")

    sums = {group: [0.0] * 6 + [0] for group in block["groups"]}
    for shape, net in elements(layout, top, regions, net_at, names, block):
        if net in sums:
            total = sums[net]
            for index, value in enumerate(polygon_moments(shape)):
                total[index] += value
            total[6] += 1
    result, moments = {}, {}
    for group, (area, sx, sy, sxx, syy, sxy, count) in sums.items():
        if count == 0:
            raise CentroidError(f"{path}: no device element on net {group}")
        result[group] = (sx / area, sy / area, count, area)
        moments[group] = (area, sx, sy, sxx, syy, sxy)
    return result, moments


def second_moment_spread(moments):
    """Largest difference between groups of the area-mean second moments about their common centroid (um2).

    A quadratic gradient a x^2 + b y^2 + c xy shifts each group by a Mxx + b Myy + c Mxy,
    so groups with equal moments see the same shift.
    """
    total = [sum(values[index] for values in moments.values()) for index in range(3)]
    cx, cy = total[1] / total[0], total[2] / total[0]
    central = {}
    for group, (area, sx, sy, sxx, syy, sxy) in moments.items():
        central[group] = ((sxx - 2 * cx * sx) / area + cx * cx,
                          (syy - 2 * cy * sy) / area + cy * cy,
                          (sxy - cx * sy - cy * sx) / area + cx * cy)
    return max(abs(a - b) for first, second in itertools.combinations(central.values(), 2)
               for a, b in zip(first, second))


def netlist_devices(path, cell):
    """Port names and (pins, model, sizes) of every device of a subcircuit in a SPICE netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise CentroidError(f"netlist not readable: {error}") from None
    ports, devices, inside = [], [], False
    for raw in text.replace("\n+", " ").splitlines():
        fields = raw.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
            ports = [field for field in fields[2:] if "=" not in field]
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xXmM":
            model = next((index for index, field in enumerate(fields) if "sky130_fd_pr__" in field), None)
            if model is None:
                raise CentroidError(f"{path}: unread device line: {' '.join(fields)}")
            sizes = dict(field.lower().split("=", 1) for field in fields[model + 1:] if "=" in field)
            devices.append((fields[1:model], fields[model], sizes))
    if not devices:
        raise CentroidError(f"{path}: no devices of subcircuit {cell}")
    return ports, devices


def netlist_chains(path, cell, block):
    """Unit count and body area (um2) of each chain of a resistor block in a SPICE netlist."""
    ports, devices = netlist_devices(path, cell)
    resistors = [(pins, resistor_width(model, sizes), float(sizes["l"]))
                 for pins, model, sizes in devices if "__res_" in model]
    units = [tuple(pins[:2]) for pins, _, _ in resistors]
    chains = {}
    for group, (start, end) in block["chains"].items():
        path_units = chain_walk(units, start, end, set(ports))
        area = sum(resistors[index][1] * resistors[index][2] for index in path_units)
        chains[group] = (len(path_units), area)
    return chains


def resistor_width(model, sizes):
    """A resistor's width from w=, or from a fixed-width model name such as res_high_po_1p41."""
    if "w" in sizes:
        return float(sizes["w"])
    suffix = model.rsplit("_", 1)[-1]
    if len(suffix) >= 3 and "p" in suffix:
        return float(suffix.replace("p", "."))
    raise CentroidError(f"no width for resistor model {model}")


def chain_differences(drawn, schematic):
    """Chains whose unit count differs, or whose body area differs by more than 1%."""
    return sorted(group for group, (count, area) in schematic.items()
                  if drawn[group][0] != count or abs(drawn[group][1] - area) > 0.01 * area)


def netlist_groups(path, cell, block):
    """Device count and gate area (um2) on each group net of the cell in a SPICE netlist."""
    _, devices = netlist_devices(path, cell)
    groups = {group: [0, 0.0] for group in block["groups"]}
    for pins, model, sizes in devices:
        if block["element"] != "emitter" and "fet_" not in model:
            continue
        if block["element"] == "emitter":
            net, area = pins[2], 0.0
        else:
            drain, gate, source = pins[:3]
            area = float(sizes["w"]) * float(sizes["l"])
            if block["key"] == "gate":
                net = gate
            else:
                others = {drain, source} - {block["source"]}
                net = others.pop() if len(others) == 1 else None
        if net in groups:
            groups[net][0] += 1
            groups[net][1] += area
    return groups


def check_netlist(result, netlist, block):
    """The GDS's groups must be the circuit that is simulated: same devices on each net."""
    for group, (count, area) in netlist.items():
        drawn = result[group]
        if block["element"] == "emitter":
            if count != drawn[2]:
                raise CentroidError(f"{group}: {drawn[2]} emitters in the GDS, {count} devices in the netlist")
        elif abs(area - drawn[3]) > 0.01 * area:
            raise CentroidError(f"{group}: {drawn[3]:.1f} um2 of gate in the GDS, {area:.1f} in the netlist")


def largest_offset(result):
    return max(math.dist(a[:2], b[:2]) for a, b in itertools.combinations(result.values(), 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="block whose groups are compared: " + ", ".join(BLOCKS))
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that holds the cell as simulated (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--schematic", help="for a resistor block, the schematic whose chains the drawn ones must equal")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise CentroidError("no netlist given to check the drawn groups against")
        block = BLOCKS.get(args.cell)
        result, moments = centroids(args.gds, args.cell)
        if block["element"] == "resistor":
            if not args.schematic:
                raise CentroidError("a resistor block needs --schematic to count its chains against")
            drawn = drawn_chains(args.gds, args.cell)
            simulated = netlist_chains(args.netlist, args.cell, block)
            if chain_differences(drawn, simulated):
                raise CentroidError(f"the chains read from the GDS {drawn} differ from the netlist's {simulated}")
            schematic = netlist_chains(args.schematic, args.cell, block)
        else:
            check_netlist(result, netlist_groups(args.netlist, args.cell, block), block)
    except (CentroidError, RuntimeError, OSError) as error:
        print(f"centroids: error: {error}", file=sys.stderr)
        return 2

    for group, (x, y, count, area) in result.items():
        print(f"{group}: {count} elements, {area:.2f} um2, centroid ({x:.4f}, {y:.4f}) um")
    print(f"centroid_offset_um = {round(largest_offset(result), 4):.6g}")
    print(f"second_moment_um2 = {round(second_moment_spread(moments), 3):.6g}")
    if block["element"] == "resistor":
        for group, (count, area) in drawn.items():
            print(f"{group}: {count} units, {area:.2f} um2 of body drawn; "
                  f"{schematic[group][0]} units, {schematic[group][1]:.2f} um2 in the schematic")
        print(f"chains_differing = {len(chain_differences(drawn, schematic))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
