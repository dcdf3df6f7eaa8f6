"""Render a drawn block's GDS to a small PNG with the kit's layer colours.

    $PYTHON_EXE scripts/layout_png.py build/layout/chopper.gds doc/img/chopper_layout.png

Needs the klayout Python module and $PDK_ROOT. Fails on a missing or empty
GDS, or on a GDS with no top cell.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=800, help="pixels across")
    args = ap.parse_args(argv)

    if not os.path.isfile(args.gds) or os.path.getsize(args.gds) == 0:
        sys.exit(f"layout_png: no GDS at {args.gds}")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: no layer properties at {lyp}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        sys.exit(f"layout_png: {args.gds} has no top cell")
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
