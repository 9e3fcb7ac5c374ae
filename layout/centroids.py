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
}


class CentroidError(Exception):
    pass


def polygon_centroid(polygon):
    """Area and centroid of a simple polygon (shoelace), in um."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if area == 0:
        raise CentroidError("a device element has no area")
    return abs(area) / 2, cx / (3 * area), cy / (3 * area)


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
    # Diffusion is cut by the gates, so that source and drain stay apart
    regions["sd"] = regions["diff"] - regions["poly"]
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


def centroids(path, cell):
    if cell not in BLOCKS:
        raise CentroidError(f"no matched groups are defined for {cell}")
    block = BLOCKS[cell]
    layout, top, regions, net_at, names = extract(path)
    if top.name != cell:
        raise CentroidError(f"{path}: top cell is {top.name}, not {cell}")
    missing = set(block["groups"]) - set(names.values())
    if missing:
        raise CentroidError(f"{path}: no port label for {', '.join(sorted(missing))}")

    sums = {group: [0.0, 0.0, 0.0, 0] for group in block["groups"]}
    for shape, net in elements(layout, top, regions, net_at, names, block):
        if net in sums:
            area, x, y = polygon_centroid(shape)
            total = sums[net]
            total[0] += area
            total[1] += area * x
            total[2] += area * y
            total[3] += 1
    result = {}
    for group, (area, x_moment, y_moment, count) in sums.items():
        if count == 0:
            raise CentroidError(f"{path}: no device element on net {group}")
        result[group] = (x_moment / area, y_moment / area, count, area)
    return result


def netlist_groups(path, cell, block):
    """Device count and gate area (um2) on each group net of the cell in a SPICE netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise CentroidError(f"netlist not readable: {error}") from None
    lines, inside = [], False
    for raw in text.replace("\n+", " ").splitlines():
        fields = raw.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xXmM":
            lines.append(fields)
    if not lines:
        raise CentroidError(f"{path}: no devices of subcircuit {cell}")

    groups = {group: [0, 0.0] for group in block["groups"]}
    for fields in lines:
        model = next((index for index, field in enumerate(fields) if "sky130_fd_pr__" in field), None)
        if model is None:
            raise CentroidError(f"{path}: unread device line: {' '.join(fields)}")
        pins = fields[1:model]
        sizes = dict(field.lower().split("=", 1) for field in fields[model + 1:] if "=" in field)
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
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise CentroidError("no netlist given to check the drawn groups against")
        result = centroids(args.gds, args.cell)
        check_netlist(result, netlist_groups(args.netlist, args.cell, BLOCKS[args.cell]), BLOCKS[args.cell])
    except (CentroidError, RuntimeError, OSError) as error:
        print(f"centroids: error: {error}", file=sys.stderr)
        return 2
    for group, (x, y, count, area) in result.items():
        print(f"{group}: {count} elements, {area:.2f} um2, centroid ({x:.4f}, {y:.4f}) um")
    print(f"centroid_offset_um = {round(largest_offset(result), 4):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
