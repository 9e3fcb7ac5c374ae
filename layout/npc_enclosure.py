#!/usr/bin/env python3
"""NPC around the poly contacts of drawn SAMREF blocks: the kit's rule licon.15.

The kit's periphery rule licon.15 asks NPC to enclose every licon on poly by 0.1 um.
The KLayout deck that signoff runs holds NPC's enclosure of poly contacts only inside
the core area (licon.6), and Magic's rules let a drawn GDS through without it, so this
check reads each GDS itself. Exit 0 when every poly contact is enclosed, 1 when one is
not, 2 when a file cannot be read.
"""

import argparse
import sys

import klayout.db as db

POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
ENCLOSURE_UM = 0.1


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def misses(path):
    """(cell name, number of poly contacts, places where NPC encloses one by less than 0.1 um:
    an edge too near NPC's edge, or a contact that NPC does not cover)."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise OSError(f"{path}: not readable as a layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise OSError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    contacts = region(layout, top, LICON) & region(layout, top, POLY)
    npc = region(layout, top, NPC)
    distance = round(ENCLOSURE_UM / layout.dbu)
    places = [pair.bbox().to_dtype(layout.dbu).center() for pair in npc.enclosing_check(contacts, distance).each()]
    places += [polygon.bbox().to_dtype(layout.dbu).center() for polygon in (contacts - npc).each()]
    return top.name, contacts.count(), places


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, count, places = misses(path)
        except OSError as error:
            print(f"npc_enclosure: error: {error}", file=sys.stderr)
            return 2
        if places:
            failed = True
            shown = ", ".join(f"({point.x:.3f}, {point.y:.3f})" for point in places[:4])
            more = f" and {len(places) - 4} more" if len(places) > 4 else ""
            print(f"{name}: licon.15: NPC encloses a poly contact by less than {ENCLOSURE_UM} um in "
                  f"{len(places)} place{'s' if len(places) != 1 else ''} (of {count} poly contacts), "
                  f"at {shown}{more}")
        elif count:
            print(f"{name}: {count} poly contacts, each enclosed by NPC by at least {ENCLOSURE_UM} um")
        else:
            print(f"{name}: no poly contacts")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
