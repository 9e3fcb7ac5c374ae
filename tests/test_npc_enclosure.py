import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("npc_enclosure", ROOT / "layout" / "npc_enclosure.py")
npc_enclosure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(npc_enclosure)

DIFF, POLY, LICON, NPC = (65, 20), (66, 20), (66, 44), (95, 20)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(tmp_path, cells, name="case.gds"):
    library = gdstk.Library()
    for cell in cells:
        library.add(cell)
    path = tmp_path / name
    library.write_gds(path)
    return str(path)


def gate_contact(cell, x, npc_left, npc_right, npc=True):
    """A poly pad with one 0.17 um contact at x, and NPC from x - npc_left to x + 0.17 + npc_right."""
    box(cell, POLY, x - 0.2, 0, x + 0.37, 0.6)
    box(cell, LICON, x, 0.2, x + 0.17, 0.37)
    if npc:
        box(cell, NPC, x - npc_left, 0.1, x + 0.17 + npc_right, 0.47)


def test_contact_enclosed_by_the_rule_passes(tmp_path):
    cell = gdstk.Cell("top")
    gate_contact(cell, 0, 0.1, 0.1)
    path = write(tmp_path, [cell])
    assert npc_enclosure.misses(path) == ("top", 1, [])
    assert npc_enclosure.main([path]) == 0


def test_contact_short_on_one_side_is_a_miss(tmp_path, capsys):
    cell = gdstk.Cell("top")
    gate_contact(cell, 0, 0.1, 0.1)
    gate_contact(cell, 2, 0.1, 0.09)
    path = write(tmp_path, [cell])
    name, count, places = npc_enclosure.misses(path)
    assert (name, count, len(places)) == ("top", 2, 1)
    assert places[0].x == pytest.approx((2.17 + 2.26) / 2, abs=0.001)   # the edge pair's middle
    assert npc_enclosure.main([path]) == 1
    assert "licon.15: NPC encloses a poly contact by less than 0.1 um in 1 place " in capsys.readouterr().out


def test_npc_edge_on_the_contact_edge_is_a_miss(tmp_path):
    cell = gdstk.Cell("top")
    gate_contact(cell, 0, 0.1, 0.0)
    path = write(tmp_path, [cell])
    assert len(npc_enclosure.misses(path)[2]) == 1


def test_contact_without_npc_is_a_miss(tmp_path):
    cell = gdstk.Cell("top")
    gate_contact(cell, 0, 0.1, 0.1, npc=False)
    path = write(tmp_path, [cell])
    assert len(npc_enclosure.misses(path)[2]) == 1
    assert npc_enclosure.main([path]) == 1


def test_contact_on_diffusion_is_not_judged(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, DIFF, 0, 0, 1, 1)
    box(cell, LICON, 0.3, 0.3, 0.47, 0.47)
    path = write(tmp_path, [cell])
    assert npc_enclosure.misses(path) == ("top", 0, [])


def test_contact_in_a_child_cell_is_judged(tmp_path):
    child = gdstk.Cell("child")
    gate_contact(child, 0, 0.05, 0.05)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(child, (5, 5)))
    path = write(tmp_path, [top, child])
    assert len(npc_enclosure.misses(path)[2]) == 2


def test_two_top_cells_fail_to_run(tmp_path):
    first, second = gdstk.Cell("first"), gdstk.Cell("second")
    gate_contact(first, 0, 0.1, 0.1)
    gate_contact(second, 0, 0.1, 0.1)
    assert npc_enclosure.main([write(tmp_path, [first, second])]) == 2


def test_missing_and_unreadable_files_fail_to_run(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    assert npc_enclosure.main([str(tmp_path / "absent.gds")]) == 2
    assert npc_enclosure.main([str(text)]) == 2
