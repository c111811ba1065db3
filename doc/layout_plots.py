"""Pictures of the drawn cells for the datasheet, from the GDS that make layout writes."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("tia", "input_stage")
WIDTH = 1000


def picture(cell, source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(str(target), WIDTH, height)


def main():
    for cell in CELLS:
        source = Path("build/layout") / f"{cell}.gds"
        if not source.is_file():
            print(f"layout_plots: {source} is missing; run make layout first", file=sys.stderr)
            return 1
        picture(cell, source, Path("doc/figures") / f"layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
