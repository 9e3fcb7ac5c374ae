#!/usr/bin/env python3
"""Writes a small PNG view of every GDS in a folder, in the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 800


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layouts", default="build/layout")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    colours = pathlib.Path(args.pdk_root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    layouts = sorted(pathlib.Path(args.layouts).glob("*.gds"))
    if not layouts:
        print(f"no GDS in {args.layouts}", file=sys.stderr)
        return 1

    for gds in layouts:
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(colours))
        view.set_config("no-stipple", "true")  # solid fills keep the PNGs small
        view.max_hier()
        view.zoom_fit()

        # height follows the drawing, so that the PNG stays near WIDTH pixels across
        box = view.active_cellview().cell.dbbox()
        height = max(200, min(WIDTH, round(WIDTH * box.height() / max(box.width(), 1e-3))))
        png = pathlib.Path(args.out) / f"layout_{gds.stem}.png"
        view.save_image(str(png), WIDTH, height)
        print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
