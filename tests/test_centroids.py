import importlib.util
import pathlib
import random

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("centroids", ROOT / "layout" / "centroids.py")
centroids = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(centroids)

NWELL, DIFF, POLY, POLYRES, LICON, LI1 = (64, 20), (65, 20), (66, 20), (66, 13), (66, 44), (67, 20)


# DRAWING HELPERS

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def port(cell, x, y, net):
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI1, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if net:
        cell.add(gdstk.Label(net, (x, y), layer=67, texttype=5))


def gate(cell, x, y, width, length, net=None, drain=None, flip=False):
    """A gate of width (y) by length (x) centred on (x, y), with the drain right of the poly unless flipped."""
    box(cell, DIFF, x - length / 2 - 2, y - width / 2, x + length / 2 + 2, y + width / 2)
    box(cell, POLY, x - length / 2, y - width / 2 - 0.5, x + length / 2, y + width / 2 + 2)
    if net:
        port(cell, x, y + width / 2 + 1.5, net)
    if drain:
        side = -1 if flip else 1
        port(cell, x + side * (length / 2 + 1), y, drain)
        port(cell, x - side * (length / 2 + 1), y, "vdd")


def emitter(cell, x, y, net):
    box(cell, NWELL, x - 3, y - 3, x + 3, y + 3)
    box(cell, DIFF, x - 1, y - 1, x + 1, y + 1)
    port(cell, x, y, net)


def resistor(cell, x, y, length, top_net=None, bottom_net=None, width=1.41):
    """A vertical poly resistor: body of width by length from y, heads of 1 um above and below."""
    box(cell, POLY, x, y - 1, x + width, y + length + 1)
    box(cell, POLYRES, x, y, x + width, y + length)
    for head_y, net in ((y - 0.5, bottom_net), (y + length + 0.5, top_net)):
        box(cell, LICON, x + width / 2 - 0.085, head_y - 0.085, x + width / 2 + 0.085, head_y + 0.085)


def strap(cell, x0, y0, x1, y1, net=None):
    """li1 between two head centres, labelled if a net is named."""
    box(cell, LI1, min(x0, x1) - 0.2, min(y0, y1) - 0.2, max(x0, x1) + 0.2, max(y0, y1) + 0.2)
    if net:
        cell.add(gdstk.Label(net, (x0, y0), layer=67, texttype=5))


def save(tmp_path, cell):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def write_netlist(tmp_path, cell, pins, devices):
    lines = [f".subckt {cell} {pins}"] + [f"X{index} {device}" for index, device in enumerate(devices)] + [".ends"]
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def mos(drain, gate_net, source, width, length):
    return f"{drain} {gate_net} {source} {source} sky130_fd_pr__pfet_01v8 w={width} l={length}"


def pair(tmp_path, placements, netlist_scale=1.0):
    cell = gdstk.Cell("samref_ota_pair")
    devices = []
    for net, x, y, width, length in placements:
        gate(cell, x, y, width, length, net=net)
        devices.append(mos("d" + net, net, "t", width * netlist_scale, length))
    return save(tmp_path, cell), write_netlist(tmp_path, "samref_ota_pair", "t ina inb", devices)


def mirror(tmp_path, positions):
    cell = gdstk.Cell("samref_mirror")
    devices = []
    for index, (net, x) in enumerate(positions.items()):
        gate(cell, x, 0, 4, 1, drain=net, flip=index % 2 == 1)
        devices.append(mos(net, "vg", "vdd", 4, 1))
    return save(tmp_path, cell), write_netlist(tmp_path, "samref_mirror", "vdd vg d1 d2 d3", devices)


def pnp(tmp_path, placements, netlist_nets):
    cell = gdstk.Cell("samref_pnp")
    for net, x, y in placements:
        emitter(cell, x, y, net)
    devices = [f"vss vss {net} sky130_fd_pr__pnp_05v5_W3p40L3p40" for net in netlist_nets]
    return save(tmp_path, cell), write_netlist(tmp_path, "samref_pnp", "e1 e2 vss", devices)


def run(cell, gds, netlist, schematic=None):
    extra = ["--schematic", str(schematic)] if schematic else []
    return centroids.main([cell, str(gds), "--netlist", str(netlist)] + extra)


def assert_fails(capsys, status, reason):
    assert status != 0
    assert reason in capsys.readouterr().err


def offset(gds, cell):
    return centroids.largest_offset(centroids.centroids(str(gds), cell)[0])


# KNOWN OFFSETS

def test_pair_offset_along_x(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")[0]
    assert result["ina"][:2] == pytest.approx((0, 0), abs=1e-6)
    assert result["inb"][:2] == pytest.approx((10, 0), abs=1e-6)
    assert run("samref_ota_pair", gds, netlist) == 0
    assert "centroid_offset_um = 10\n" in capsys.readouterr().out


def test_pair_offset_in_both_axes(tmp_path):
    gds, _ = pair(tmp_path, [("ina", -4, -2, 4, 1), ("inb", 2, 6, 4, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")[0]
    assert result["ina"][:2] == pytest.approx((-4, -2), abs=1e-6)
    assert result["inb"][:2] == pytest.approx((2, 6), abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(10, abs=1e-6)


def test_abba_pair_reads_zero(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1),
                                   ("inb", 20, 0, 4, 1), ("ina", 30, 0, 4, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")[0]
    assert result["ina"][:3] == pytest.approx((15, 0, 2), abs=1e-6)
    assert result["inb"][:3] == pytest.approx((15, 0, 2), abs=1e-6)
    assert run("samref_ota_pair", gds, netlist) == 0
    assert "centroid_offset_um = 0\n" in capsys.readouterr().out


def test_mirror_worst_pair_is_first_and_last(tmp_path):
    gds, _ = mirror(tmp_path, {"vg": 0, "d1": 20, "d2": 30, "d3": 70})
    assert offset(gds, "samref_mirror") == pytest.approx(70, abs=1e-6)


def test_mirror_worst_pair_is_in_the_middle(tmp_path):
    gds, netlist = mirror(tmp_path, {"vg": 20, "d1": 0, "d2": 50, "d3": 30})
    result = centroids.centroids(str(gds), "samref_mirror")[0]
    assert {group: values[0] for group, values in result.items()} == pytest.approx(
        {"vg": 20, "d1": 0, "d2": 50, "d3": 30}, abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(50, abs=1e-6)
    assert run("samref_mirror", gds, netlist) == 0


def test_centroid_is_area_weighted(tmp_path):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 8, 1), ("ina", 10, 0, 2, 1), ("inb", 20, 0, 10, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")[0]
    assert result["ina"] == pytest.approx((2, 0, 2, 10), abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(18, abs=1e-6)
    assert run("samref_ota_pair", gds, netlist) == 0


def test_pnp_groups_on_emitters(tmp_path):
    gds, netlist = pnp(tmp_path, [("e1", 0, 0), ("e2", 6, 4), ("e2", 6, 12)], ["e1", "e2", "e2"])
    result = centroids.centroids(str(gds), "samref_pnp")[0]
    assert result["e1"] == pytest.approx((0, 0, 1, 4), abs=1e-6)
    assert result["e2"] == pytest.approx((6, 8, 2, 8), abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(10, abs=1e-6)
    assert run("samref_pnp", gds, netlist) == 0


# INPUTS THAT MUST FAIL

def test_missing_gds_fails(tmp_path, capsys):
    _, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)])
    assert_fails(capsys, run("samref_ota_pair", tmp_path / "absent.gds", netlist), "Unable to open file")


def test_garbled_gds_fails(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)])
    drawn = gds.read_bytes()
    gds.write_bytes(random.Random(1).randbytes(4096))
    assert_fails(capsys, run("samref_ota_pair", gds, netlist), "unknown format")
    gds.write_bytes(drawn[:len(drawn) // 2])
    assert_fails(capsys, run("samref_ota_pair", gds, netlist), "end-of-file")


def test_missing_group_label_fails(tmp_path, capsys):
    cell = gdstk.Cell("samref_ota_pair")
    gate(cell, 0, 0, 4, 1, net="ina")
    gate(cell, 10, 0, 4, 1)
    gds = save(tmp_path, cell)
    netlist = write_netlist(tmp_path, "samref_ota_pair", "t ina inb",
                            [mos("da", "ina", "t", 4, 1), mos("db", "inb", "t", 4, 1)])
    with pytest.raises(centroids.CentroidError, match="no port label for inb"):
        centroids.centroids(str(gds), "samref_ota_pair")
    assert_fails(capsys, run("samref_ota_pair", gds, netlist), "no port label for inb")


def test_netlist_gate_area_disagreeing_fails(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)], netlist_scale=2)
    assert_fails(capsys, run("samref_ota_pair", gds, netlist), "ina: 4.0 um2 of gate in the GDS, 8.0 in the netlist")


def test_netlist_emitter_count_disagreeing_fails(tmp_path, capsys):
    gds, netlist = pnp(tmp_path, [("e1", 0, 0), ("e2", 6, 4), ("e2", 6, 12)], ["e1", "e2", "e2", "e2"])
    assert_fails(capsys, run("samref_pnp", gds, netlist), "e2: 2 emitters in the GDS, 3 devices in the netlist")


def test_missing_netlist_argument_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    gds, _ = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)])
    assert_fails(capsys, centroids.main(["samref_ota_pair", str(gds)]), "no netlist given")


def test_cell_without_groups_fails(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)])
    with pytest.raises(centroids.CentroidError, match="no matched groups"):
        centroids.centroids(str(gds), "samref_trim")
    assert_fails(capsys, run("samref_trim", gds, netlist), "no matched groups are defined for samref_trim")


# SECOND MOMENTS

def test_polygon_moments_of_a_rectangle():
    import klayout.db as db
    moments = centroids.polygon_moments(db.DPolygon(db.DBox(1, 2, 4, 7)))
    assert moments == pytest.approx((15, 37.5, 67.5, 105, 335, 168.75))


def test_interleaved_mirror_rows_have_a_smaller_second_moment_than_clustered_ones(tmp_path, capsys):
    pitch = 10
    # XABCDDCBAX over XDCBAABCDX against XAABBCCDDX over XDDCCBBAAX (dummies left out)
    layouts = {"interleaved": ("ABCDDCBA", "DCBAABCD"), "clustered": ("AABBCCDD", "DDCCBBAA")}
    nets = {"A": "vg", "B": "d1", "C": "d2", "D": "d3"}
    figures = {}
    for name, rows in layouts.items():
        cell = gdstk.Cell("samref_mirror")
        devices = []
        for row, pattern in enumerate(rows):
            for column, role in enumerate(pattern):
                gate(cell, column * pitch, row * 20, 4, 1, drain=nets[role], flip=column % 2 == 1)
                devices.append(mos(nets[role], "vg", "vdd", 4, 1))
        (tmp_path / name).mkdir()
        gds = save(tmp_path / name, cell)
        netlist = write_netlist(tmp_path / name, "samref_mirror", "vdd vg d1 d2 d3", devices)
        result, moments = centroids.centroids(str(gds), "samref_mirror")
        assert centroids.largest_offset(result) == pytest.approx(0, abs=1e-6)
        figures[name] = centroids.second_moment_spread(moments)
        assert run("samref_mirror", gds, netlist) == 0
        assert f"second_moment_um2 = {round(figures[name], 3):.6g}\n" in capsys.readouterr().out
    # per-unit mean of (x - 35)^2: A 6.25 and D 6.25 against B and C 4.25 pitches^2 interleaved;
    # A and D 9.25 against B and C 1.25 clustered
    assert figures["interleaved"] == pytest.approx(2 * pitch ** 2, rel=1e-6)
    assert figures["clustered"] == pytest.approx(8 * pitch ** 2, rel=1e-6)


def test_abba_pair_second_moment(tmp_path):
    gds, _ = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1),
                             ("inb", 20, 0, 4, 1), ("ina", 30, 0, 4, 1)])
    _, moments = centroids.centroids(str(gds), "samref_ota_pair")
    assert centroids.second_moment_spread(moments) == pytest.approx(15 ** 2 - 5 ** 2, rel=1e-6)


# RESISTOR CHAINS

def resistor_row(cell, xs, y, length, start, end, extra=None):
    """Units at xs strapped in series left to right on li1, from net start to net end; extra
    is the length of one more unit at the row's right end."""
    lengths = [length] * len(xs) + ([extra] if extra else [])
    if extra:
        xs = list(xs) + [xs[-1] + 3.0]
    for x, unit_length in zip(xs, lengths):
        resistor(cell, x, y, unit_length)
    heads = [(x + 0.705, y - 0.5, y + unit_length + 0.5) for x, unit_length in zip(xs, lengths)]
    strap(cell, heads[0][0], heads[0][1], heads[0][0], heads[0][1] - 1, start)
    for index in range(len(heads) - 1):
        end_of_this = heads[index][2] if index % 2 == 0 else heads[index][1]
        start_of_next = heads[index + 1][2] if index % 2 == 0 else heads[index + 1][1]
        strap(cell, heads[index][0], end_of_this, heads[index + 1][0], start_of_next)
        # the next unit is entered at the same side, so it runs the other way
    last = heads[-1][2] if (len(heads) - 1) % 2 == 0 else heads[-1][1]
    strap(cell, heads[-1][0], last, heads[-1][0], last + (1 if last > y else -1), end)


def resistor_block(tmp_path, r1_xs, r2_xs, r2_extra=None):
    cell = gdstk.Cell("samref_res")
    resistor_row(cell, r1_xs, 0, 18.0, "b", "e2")
    resistor_row(cell, r2_xs, 40, 18.0, "t0", "e3", extra=r2_extra)
    return save(tmp_path, cell)


def resistor_netlist(tmp_path, r1_units, r2_units, r2_extra=None):
    lines = []
    for prefix, start, end, count, extra in (("r1", "b", "e2", r1_units, None), ("r2", "t0", "e3", r2_units, r2_extra)):
        lengths = [18.0] * count + ([extra] if extra else [])
        nodes = [start] + [f"{prefix}_{k}" for k in range(1, len(lengths))] + [end]
        lines += [f"{nodes[k]} {nodes[k + 1]} vss sky130_fd_pr__res_high_po w=1.41 l={length}"
                  for k, length in enumerate(lengths)]
    return write_netlist(tmp_path, "samref_res", "b e2 t0 e3 vss", lines)


def test_resistor_chains_counted_and_centred(tmp_path, capsys):
    gds = resistor_block(tmp_path, [0, 3, 6], [0, 3, 6, 9], r2_extra=5.0)
    netlist = resistor_netlist(tmp_path, 3, 4, r2_extra=5.0)
    result, _ = centroids.centroids(str(gds), "samref_res")
    assert_fails(capsys, run("samref_res", gds, netlist), "needs --schematic")
    # the extra unit is of another length, so it is left out of R2's centroid
    assert result["r1"] == pytest.approx((3 + 0.705, 9, 3, 3 * 1.41 * 18), abs=1e-6)
    assert result["r2"] == pytest.approx((4.5 + 0.705, 49, 4, 4 * 1.41 * 18), abs=1e-6)
    assert centroids.drawn_chains(str(gds), "samref_res") == {
        "r1": (3, pytest.approx(3 * 1.41 * 18)), "r2": (5, pytest.approx(1.41 * (4 * 18 + 5)))}
    assert run("samref_res", gds, netlist, schematic=netlist) == 0
    out = capsys.readouterr().out
    assert "r2: 5 units, 108.57 um2 of body drawn; 5 units, 108.57 um2 in the schematic" in out
    assert "chains_differing = 0\n" in out


def test_resistor_unit_moved_between_chains_is_counted(tmp_path, capsys):
    gds = resistor_block(tmp_path, [0, 3], [0, 3, 6, 9, 12])
    (tmp_path / "drawn").mkdir()
    extracted = resistor_netlist(tmp_path / "drawn", 2, 5)
    schematic = resistor_netlist(tmp_path, 3, 4)
    assert run("samref_res", gds, extracted, schematic=schematic) == 0
    assert "chains_differing = 2\n" in capsys.readouterr().out


def test_resistor_chains_disagreeing_with_the_extraction_fail(tmp_path, capsys):
    gds = resistor_block(tmp_path, [0, 3], [0, 3, 6, 9, 12])
    netlist = resistor_netlist(tmp_path, 3, 4)
    assert_fails(capsys, run("samref_res", gds, netlist, schematic=netlist), "differ from the netlist's")


def test_resistor_chain_without_its_end_label_fails(tmp_path, capsys):
    cell = gdstk.Cell("samref_res")
    resistor_row(cell, [0, 3], 0, 18.0, "b", "e2")
    resistor_row(cell, [0, 3], 40, 18.0, "t0", None)
    gds = save(tmp_path, cell)
    netlist = resistor_netlist(tmp_path, 2, 2)
    assert_fails(capsys, run("samref_res", gds, netlist, schematic=netlist), "no port label for e3")


def test_chain_walk_refuses_a_branch():
    units = [("b", 1), (1, "e2"), (1, 2)]
    with pytest.raises(centroids.CentroidError, match="branches"):
        centroids.chain_walk(units, "b", "e2", {"b", "e2"})


def test_load_netlist_skips_capacitors(tmp_path):
    netlist = write_netlist(tmp_path, "samref_ota_load", "da out vg vss", [
        "da da vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=20",
        "out da vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=20",
        "vg out vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=4",
        "out vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19"])
    groups = centroids.netlist_groups(str(netlist), "samref_ota_load", centroids.BLOCKS["samref_ota_load"])
    assert groups == {"da": [1, pytest.approx(330)], "out": [1, pytest.approx(330)]}
