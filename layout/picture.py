"""Render the built core GDS to a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        raise SystemExit(f"picture: no GDS at {arguments.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(arguments.gds), str(LAYER_PROPERTIES), True)
    layout = view.cellview(index).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise SystemExit(f"picture: {arguments.gds} has no cell {arguments.cell}")
    view.cellview(index).cell = cell
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"{arguments.png}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
