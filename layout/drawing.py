"""Layers and drawing primitives shared by the SAMREF layout scripts."""

import gdstk

# SKY130 LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}


def box(cell, layer, x0, y0, x1, y1):
    """Rectangle on a named layer; corners in um, in any order."""
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def label(cell, metal, text, x, y):
    """Port label on a metal's label layer, at a point inside that metal."""
    number, datatype = LAYERS[metal + "_label"]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Centred array of square cuts filling a rectangle."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = round((x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2) / 0.005) * 0.005
    bottom = round((y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2) / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
