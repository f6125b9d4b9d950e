#!/usr/bin/env python3
# ----------------------------------------------------------------------
# layout_png.py  writes doc/pwr_slice_layout.png from the slice GDS
# ----------------------------------------------------------------------

import argparse
import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common  # noqa: E402
import png_note     # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/pwr_slice.gds")
    parser.add_argument("--out", default="doc/pwr_slice_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no layout at {args.gds}, run make layout first")

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # cuts and implants would only grey the picture at this scale
    hidden = ("licon", "mcon", "via", "npc", "nsdm", "psdm", "hvtp", "lvtn", "areaid", "pr")
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        name = node.name.lower()
        if name.startswith(hidden) or ".label" in name or ".pin" in name:
            node.visible = False
        layer.next()

    bbox = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * bbox.height() / bbox.width()))
    view.save_image(args.out, args.width, height)
    note = (f"drawn slice {args.gds} from make layout (layout/pwr_slice.tcl, "
            f"{plot_common.file_commit('layout/pwr_slice.tcl')}), layout only with no simulation, "
            "written by scripts/layout_png.py (make layout-png)")
    png_note.add_source(args.out, note)
    print(f"layout_png: wrote {args.out} ({os.path.getsize(args.out)} bytes)")


if __name__ == "__main__":
    main()
