import importlib.util
import pathlib
import random

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("centroids", ROOT / "layout" / "centroids.py")
centroids = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(centroids)

NWELL, DIFF, POLY, LICON, LI1 = (64, 20), (65, 20), (66, 20), (66, 44), (67, 20)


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


def run(cell, gds, netlist):
    return centroids.main([cell, str(gds), "--netlist", str(netlist)])


def assert_fails(capsys, status, reason):
    assert status != 0
    assert reason in capsys.readouterr().err


def offset(gds, cell):
    return centroids.largest_offset(centroids.centroids(str(gds), cell))


# KNOWN OFFSETS

def test_pair_offset_along_x(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")
    assert result["ina"][:2] == pytest.approx((0, 0), abs=1e-6)
    assert result["inb"][:2] == pytest.approx((10, 0), abs=1e-6)
    assert run("samref_ota_pair", gds, netlist) == 0
    assert "centroid_offset_um = 10\n" in capsys.readouterr().out


def test_pair_offset_in_both_axes(tmp_path):
    gds, _ = pair(tmp_path, [("ina", -4, -2, 4, 1), ("inb", 2, 6, 4, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")
    assert result["ina"][:2] == pytest.approx((-4, -2), abs=1e-6)
    assert result["inb"][:2] == pytest.approx((2, 6), abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(10, abs=1e-6)


def test_abba_pair_reads_zero(tmp_path, capsys):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 4, 1), ("inb", 10, 0, 4, 1),
                                   ("inb", 20, 0, 4, 1), ("ina", 30, 0, 4, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")
    assert result["ina"][:3] == pytest.approx((15, 0, 2), abs=1e-6)
    assert result["inb"][:3] == pytest.approx((15, 0, 2), abs=1e-6)
    assert run("samref_ota_pair", gds, netlist) == 0
    assert "centroid_offset_um = 0\n" in capsys.readouterr().out


def test_mirror_worst_pair_is_first_and_last(tmp_path):
    gds, _ = mirror(tmp_path, {"vg": 0, "d1": 20, "d2": 30, "d3": 70})
    assert offset(gds, "samref_mirror") == pytest.approx(70, abs=1e-6)


def test_mirror_worst_pair_is_in_the_middle(tmp_path):
    gds, netlist = mirror(tmp_path, {"vg": 20, "d1": 0, "d2": 50, "d3": 30})
    result = centroids.centroids(str(gds), "samref_mirror")
    assert {group: values[0] for group, values in result.items()} == pytest.approx(
        {"vg": 20, "d1": 0, "d2": 50, "d3": 30}, abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(50, abs=1e-6)
    assert run("samref_mirror", gds, netlist) == 0


def test_centroid_is_area_weighted(tmp_path):
    gds, netlist = pair(tmp_path, [("ina", 0, 0, 8, 1), ("ina", 10, 0, 2, 1), ("inb", 20, 0, 10, 1)])
    result = centroids.centroids(str(gds), "samref_ota_pair")
    assert result["ina"] == pytest.approx((2, 0, 2, 10), abs=1e-6)
    assert centroids.largest_offset(result) == pytest.approx(18, abs=1e-6)
    assert run("samref_ota_pair", gds, netlist) == 0


def test_pnp_groups_on_emitters(tmp_path):
    gds, netlist = pnp(tmp_path, [("e1", 0, 0), ("e2", 6, 4), ("e2", 6, 12)], ["e1", "e2", "e2"])
    result = centroids.centroids(str(gds), "samref_pnp")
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
