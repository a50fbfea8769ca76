# ==============================================================================
# plot.py : small PNG of the drawn core
# ==============================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Draws a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/lastemp_core.gds"))
    parser.add_argument("--cell", default="lastemp_core")
    parser.add_argument("--out", default=str(ROOT / "doc/layout.png"))
    parser.add_argument("--size", type=int, default=480)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout: {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # Hide the marker layers that would cover the devices
    hidden = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (32, 0), (7, 0), (14, 0)}
    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in hidden:
            node.visible = False

    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"no cell {args.cell} in {args.gds}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(args.size * box.height() / box.width()))
    view.save_image(args.out, args.size, height)
    print(f"{args.out}: {args.size} x {height} px")


if __name__ == "__main__":
    main()
