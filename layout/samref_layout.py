#!/usr/bin/env python3
"""Draws the SAMREF leaf blocks as GDS with gdstk, one library a block."""

import argparse
import os
import pathlib
import sys

import gdstk

import bias
import cmp
import ota_load
import res
import startup
import trim
from drawing import box, cuts, label

KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"


# PNP ARRAY

PNP_PITCH = 6.44  # collector rings shared; 6.70 and 6.71 break difftap.3 and psdm.1
PNP_CELL_SIZE = 6.7
PNP_CENTRE = 3.35  # emitter centre in the kit cell

# Q1 in the centre, Q2 around it, Q3 and the dummies (d) in the outer ring; top row first
PNP_PLAN = [
    "d d d d d",
    "d 2 2 2 d",
    "3 2 1 2 d",
    "d 2 2 2 d",
    "d d d d d",
]


def pnp_frame(cell, x, y, outer, inner):
    """li1 frame of a kit cell between two distances from its edge."""
    far_outer, far_inner = PNP_CELL_SIZE - outer, PNP_CELL_SIZE - inner
    box(cell, "li1", x + outer, y + outer, x + far_outer, y + inner)
    box(cell, "li1", x + outer, y + far_inner, x + far_outer, y + far_outer)
    box(cell, "li1", x + outer, y + inner, x + inner, y + far_inner)
    box(cell, "li1", x + far_inner, y + inner, x + far_outer, y + far_inner)


def pnp_vias(cell, x, y):
    """3 by 3 via1 array centred on a point."""
    for column in (-0.4, 0, 0.4):
        for row in (-0.4, 0, 0.4):
            box(cell, "via", x + column - 0.075, y + row - 0.075, x + column + 0.075, y + row + 0.075)


def draw_pnp(library, pdk_root):
    kit_path = pdk_root / KIT_GDS
    # The kit cell is copied raw, which avoids a read_gds warning on every NODE record of the kit library.
    # Raw coordinates are in the kit's database unit, so that unit must be the library's.
    if gdstk.gds_units(kit_path)[1] != library.precision:
        raise ValueError(f"{kit_path}: database unit differs from the library's")
    kit_cell = gdstk.read_rawcells(kit_path)[PNP_CELL]
    library.add(kit_cell)
    top = library.new_cell("samref_pnp")

    size = 4 * PNP_PITCH + PNP_CELL_SIZE
    places = {}
    for row, line in enumerate(reversed(PNP_PLAN)):
        for column, kind in enumerate(line.split()):
            places.setdefault(kind, []).append((column, row))

    def centre(place):
        return place[0] * PNP_PITCH + PNP_CENTRE, place[1] * PNP_PITCH + PNP_CENTRE

    # UNITS
    # Base to collector in li1 on every unit, and the emitter too on a dummy.
    for kind, group in places.items():
        for column, row in group:
            x, y = column * PNP_PITCH, row * PNP_PITCH
            top.add(gdstk.Reference(kit_cell, (x, y)))
            pnp_frame(top, x, y, 0.5, 1.05)
            if kind == "d":
                pnp_frame(top, x, y, 1.2, 1.7)

    # Q2 RING
    # met1 straps between neighbouring Q2 emitters close a ring round Q1
    q2 = set(places["2"])
    for column, row in q2:
        x, y = centre((column, row))
        if (column + 1, row) in q2:
            box(top, "met1", x, y - 0.5, x + PNP_PITCH, y + 0.5)
        if (column, row + 1) in q2:
            box(top, "met1", x - 0.5, y, x + 0.5, y + PNP_PITCH)

    # EMITTER OUTLETS
    # e1 leaves north and e2 south along the centre column, e3 west, all on met2
    (q1_column, q1_row), = places["1"]
    q1x, q1y = centre((q1_column, q1_row))
    q2x, q2y = centre((q1_column, q1_row - 1))
    q3x, q3y = centre(places["3"][0])
    for x, y in ((q1x, q1y), (q2x, q2y), (q3x, q3y)):
        pnp_vias(top, x, y)
    box(top, "met2", q1x - 0.6, q1y - 0.6, q1x + 0.6, size)
    box(top, "met2", q2x - 0.6, q2y + 0.6, q2x + 0.6, 0)
    box(top, "met2", q3x + 0.6, q3y - 0.6, 0, q3y + 0.6)
    label(top, "met2", "e1", q1x, size - 0.3)
    label(top, "met2", "e2", q2x, 0.3)
    label(top, "met2", "e3", 0.3, q3y)

    # GROUND
    # mcons along the bottom collector ring, the only substrate tie that is labelled
    box(top, "met1", 0.13, 0.24, size - 0.13, 0.53)
    for step in range(1, int(size / 0.5)):
        x = 0.5 * step
        box(top, "mcon", x - 0.085, 0.3, x + 0.085, 0.47)
    label(top, "met1", "vss", 1.0, 0.385)
    return top


# OTA INPUT PAIR

PAIR_WIDTH = 31.5                         # per finger: two fingers a half, four halves, 126 um a device
PAIR_LENGTH = 8.0
PAIR_STRIP = 0.5                          # source and drain diffusion between gates
PAIR_HALF = 3 * PAIR_STRIP + 2 * PAIR_LENGTH
PAIR_PITCH = 21.0                         # n-wells 1.38 um apart
PAIR_ORDER = "abba"
PAIR_TAP = (PAIR_WIDTH + 0.40, PAIR_WIDTH + 0.81)
# Tail lines part the channel buses and close it at both edges, and the gate buses lie
# outermost: da and db then see the same neighbours, and only ina and inb face the gate
# contacts above the channel.
PAIR_BUSES = ["t", "ina", "t", "da", "t", "db", "t", "inb", "t"]  # channel, top to bottom
PAIR_BUS_TOP = -2.0
PAIR_BUS_PITCH = 0.8


def pair_drop(cell, x, y_top, bus_y, bus):
    """Met1 line from a device down across the whole channel, with a via on its own bus."""
    box(cell, "met1", x - 0.145, bus_y[-1] - 0.2, x + 0.145, y_top)
    y = bus_y[PAIR_BUSES.index(bus)]
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def pair_half(cell, x0, gate, drain, bus_y):
    """Source, gate, drain, gate, source in an n-well of its own, tapped on three sides."""
    w, right = PAIR_WIDTH, x0 + PAIR_HALF
    tap_y0, tap_y1 = PAIR_TAP

    # well, implants and diffusion
    box(cell, "nwell", x0 - 1.06, -0.25, right + 1.06, tap_y1 + 0.25)
    box(cell, "lvtn", x0 - 0.2, -0.2, right + 0.2, w + 0.2)
    box(cell, "psdm", x0 - 0.2, -0.2, right + 0.2, w + 0.2)
    box(cell, "nsdm", x0 - 1.01, w + 0.2, right + 1.01, tap_y1 + 0.2)
    box(cell, "diff", x0, 0, right, w)

    # n-tap
    # Taps run down both sides too: with one along the top only, the far end of
    # the diffusion lies 32 um from it and breaks LU.3 (15 um).
    box(cell, "tap", x0 - 0.81, tap_y0, right + 0.81, tap_y1)
    box(cell, "li1", x0 - 0.77, tap_y0 + 0.04, right + 0.77, tap_y1 - 0.04)
    cuts(cell, "licon", x0 - 0.69, tap_y0 + 0.12, right + 0.69, tap_y1 - 0.12, 0.17, 0.34)
    cuts(cell, "mcon", x0 - 0.69, tap_y0 + 0.12, right + 0.69, tap_y1 - 0.12, 0.17, 0.36)
    for side in (x0 - 0.81, right + 0.4):
        box(cell, "nsdm", side - 0.2, -0.2, side + 0.61, w + 0.2)
        box(cell, "tap", side, 0, side + 0.41, tap_y0)
        box(cell, "li1", side + 0.04, 0.04, side + 0.37, tap_y1 - 0.04)
        cuts(cell, "licon", side + 0.12, 0.12, side + 0.29, tap_y0 - 0.12, 0.17, 0.34)

        # Every half takes the tail down to the channel's tail lines at both sides, so
        # that the outer halves see no more of the tail than the inner ones.
        box(cell, "met1", side + 0.04, bus_y[-1] - 0.2, side + 0.37, tap_y1)
        for bus, y in zip(PAIR_BUSES, bus_y):
            if bus == "t":
                box(cell, "via", side + 0.13, y - 0.075, side + 0.28, y + 0.075)

    # gates, contacted below the diffusion
    box(cell, "npc", x0 + 0.2, -0.72, right - 0.2, -0.35)
    for gx in (x0 + PAIR_STRIP, x0 + 2 * PAIR_STRIP + PAIR_LENGTH):
        box(cell, "poly", gx, -0.75, gx + PAIR_LENGTH, w + 0.15)
        cuts(cell, "licon", gx + 0.4, -0.62, gx + PAIR_LENGTH - 0.4, -0.45, 0.17, 0.34)
        box(cell, "li1", gx + 0.32, -0.70, gx + PAIR_LENGTH - 0.32, -0.37)
        cuts(cell, "mcon", gx + 0.4, -0.62, gx + PAIR_LENGTH - 0.4, -0.45, 0.17, 0.36)
        box(cell, "met1", gx + 0.34, -0.68, gx + PAIR_LENGTH - 0.34, -0.39)
        pair_drop(cell, gx + PAIR_LENGTH / 2, -0.39, bus_y, gate)

    # sources up to the tap, drain down to the channel
    for index in range(3):
        middle = x0 + index * (PAIR_STRIP + PAIR_LENGTH) + PAIR_STRIP / 2
        cuts(cell, "licon", middle - 0.085, 0.06, middle + 0.085, w - 0.06, 0.17, 0.34)
        cuts(cell, "mcon", middle - 0.085, 0.06, middle + 0.085, w - 0.06, 0.17, 0.36)
        if index == 1:
            box(cell, "li1", middle - 0.165, -0.02, middle + 0.165, w + 0.02)
            pair_drop(cell, middle, w, bus_y, drain)
        else:
            box(cell, "li1", middle - 0.165, -0.02, middle + 0.165, tap_y1 - 0.04)
            box(cell, "met1", middle - 0.145, 0.0, middle + 0.145, tap_y1)


def draw_pair(library, pdk_root):
    cell = library.new_cell("samref_ota_pair")
    bus_y = [PAIR_BUS_TOP - k * PAIR_BUS_PITCH for k in range(len(PAIR_BUSES))]
    for position, device in enumerate(PAIR_ORDER):
        pair_half(cell, position * PAIR_PITCH, "in" + device, "d" + device, bus_y)

    # tail along the taps, gate and drain buses in the channel
    left, right = -1.06, (len(PAIR_ORDER) - 1) * PAIR_PITCH + PAIR_HALF + 1.06
    tap_y0, tap_y1 = PAIR_TAP
    box(cell, "met1", left, tap_y0 - 0.1, right, tap_y1 + 0.1)
    label(cell, "met1", "t", left + 0.5, (tap_y0 + tap_y1) / 2)
    for name, y in zip(PAIR_BUSES, bus_y):
        box(cell, "met2", left, y - 0.2, right, y + 0.2)
        if name != "t":
            label(cell, "met2", name, left + 0.5, y)
    return cell



# PMOS MIRROR

MIRROR_ROWS = ("XABCDDCBAX", "XDCBAABCDX")  # top, bottom (X a dummy)
MIRROR_DRAINS = {"A": "vg", "B": "d1", "C": "d2", "D": "d3", "X": "vdd"}
MIRROR_BUSES = ("vdd", "vg", "vdd", "d1", "vdd", "d2", "vdd", "d3", "vdd")  # top to bottom
MIRROR_W = 9.5
MIRROR_L = 12.0
MIRROR_END = 0.29  # diffusion beyond the gate, as in the schematic's ad and as
MIRROR_PITCH = 13.0
MIRROR_BUS_PITCH = 0.7
MIRROR_CHANNEL = 3.3  # half height of the bus channel


def mirror_column(first, last, pitch, size):
    """Lower edges of a centred run of contacts between two edges."""
    count = int((last - first - size) / pitch + 1e-9) + 1
    start = (first + last - (count - 1) * pitch - size) / 2
    return [start + k * pitch for k in range(count)]


def mirror_box(cell, layer, centre, sign, u0, v0, u1, v1):
    """Rectangle in a unit's frame: u from the gate's centre, v outward from the channel."""
    box(cell, layer, centre + sign * u0, sign * (MIRROR_CHANNEL + v0),
        centre + sign * u1, sign * (MIRROR_CHANNEL + v1))


def draw_mirror(library, pdk_root):
    top = library.new_cell("samref_mirror")
    half_l = MIRROR_L / 2
    side = half_l + MIRROR_END
    column = half_l + 0.15  # source and drain contacts
    head = MIRROR_W + 0.35  # gate contacts
    tap = MIRROR_W + 1.1
    rail = (tap - 0.1, tap + 0.8)
    reach = MIRROR_CHANNEL - 0.2
    left = -side
    right = (len(MIRROR_ROWS[0]) - 1) * MIRROR_PITCH + side
    buses = [(name, (len(MIRROR_BUSES) // 2 - k) * MIRROR_BUS_PITCH) for k, name in enumerate(MIRROR_BUSES)]
    net_y = {name: centre for name, centre in buses if name != "vdd"}
    net_y["vdd"] = 0.0  # middle supply line, for the dummies

    # The bottom row is the top one mirrored in both axes, so its drains face left.
    for sign, pattern in zip((1, -1), MIRROR_ROWS):
        def y(v):
            return sign * (MIRROR_CHANNEL + v)

        # row implants, taps and rail
        box(top, "psdm", left - 0.125, y(-0.125), right + 0.125, y(MIRROR_W + 0.125))
        box(top, "tap", left, y(tap), right, y(tap + 0.6))
        box(top, "nsdm", left - 0.125, y(tap - 0.125), right + 0.125, y(tap + 0.725))
        box(top, "li1", left, y(tap + 0.135), right, y(tap + 0.465))
        for x in mirror_column(left, right, 0.5, 0.17):
            box(top, "licon", x, y(tap + 0.215), x + 0.17, y(tap + 0.385))
            box(top, "mcon", x, y(tap + 0.215), x + 0.17, y(tap + 0.385))
        box(top, "met1", left - 1.4, y(rail[0]), right + 1.4, y(rail[1]))

        for index, role in enumerate(pattern):
            centre = index * MIRROR_PITCH

            def unit(layer, u0, v0, u1, v1):
                mirror_box(top, layer, centre, sign, u0, v0, u1, v1)

            # gate and diffusion
            unit("diff", -side, 0, side, MIRROR_W)
            unit("poly", -half_l, -0.15, half_l, head + 0.3)

            # gate contacts
            unit("npc", -2.8, head - 0.1, 2.8, head + 0.27)
            for u in mirror_column(-2.6, 2.6, 0.5, 0.17):
                unit("licon", u, head, u + 0.17, head + 0.17)
            unit("li1", -2.68, head - 0.05, 2.68, head + 0.22)
            for u in (-0.445, -0.085, 0.275):
                unit("mcon", u, head, u + 0.17, head + 0.17)
            unit("met1", -0.505, head - 0.03, 0.505, head + 0.2)

            # source and drain contacts
            for end in (-column - 0.085, column - 0.085):
                for v in mirror_column(0.165, MIRROR_W - 0.165, 0.34, 0.17):
                    unit("licon", end, v, end + 0.17, v + 0.17)
                unit("li1", end, 0.165, end + 0.17, MIRROR_W - 0.165)
                for v in mirror_column(0.285, MIRROR_W - 0.285, 0.36, 0.17):
                    unit("mcon", end, v, end + 0.17, v + 0.17)

            # Every unit, dummies too, is wired alike: source up to the rail, drain and
            # gate down across the whole channel, each with one via to its own line.
            unit("met1", -column - 0.13, 0.285, -column + 0.13, rail[1])
            unit("met1", column - 0.13, -MIRROR_CHANNEL - reach, column + 0.13, MIRROR_W - 0.285)
            unit("met1", -0.13, -MIRROR_CHANNEL - reach, 0.13, head + 0.2)
            gate = "vdd" if role == "X" else "vg"
            for u, net in ((column, MIRROR_DRAINS[role]), (0.0, gate)):
                via_x = centre + sign * u
                box(top, "via", via_x - 0.075, net_y[net] - 0.075, via_x + 0.075, net_y[net] + 0.075)

    # supply ring
    top_rail = MIRROR_CHANNEL + rail[1]
    for x0 in (left - 1.4, right + 0.6):
        box(top, "met1", x0, -top_rail, x0 + 0.8, top_rail)

    # Supply lines lie between the channel buses, so that d1, d2 and d3 see alike neighbours.
    for name, centre in buses:
        box(top, "met2", left - 1.4, centre - 0.2, right + 1.4, centre + 0.2)
        if name == "vdd":
            for via_x in (left - 1.0, right + 1.0):
                box(top, "via", via_x - 0.075, centre - 0.075, via_x + 0.075, centre + 0.075)
        else:
            label(top, "met2", name, left - 1.0, centre)
    label(top, "met1", "vdd", left - 1.0, MIRROR_CHANNEL + (rail[0] + rail[1]) / 2)

    # well
    box(top, "nwell", left - 1.6, -top_rail - 0.3, right + 1.6, top_rail + 0.3)
    return top


DRAWERS = {
    "samref_pnp": draw_pnp,
    "samref_ota_pair": draw_pair,
    "samref_mirror": draw_mirror,
    "samref_res": res.draw,
    "samref_ota_load": ota_load.draw,
    "samref_bias": bias.draw,
    "samref_trim": trim.draw,
    "samref_startup": startup.draw,
    "samref_cmp": cmp.draw,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", choices=sorted(DRAWERS),
                        help="block to draw (default: every block)")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cell or sorted(DRAWERS):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = DRAWERS[name](library, pathlib.Path(args.pdk_root))
        if top.name != name:
            raise ValueError(f"{name}: the drawing's top cell is {top.name}")
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
