#!/usr/bin/env python3
"""Picture of the bank layout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/bank.gds"
PICTURE = ROOT / "doc/layout_bank.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 480


def main():
    for path in (GDS, PROPERTIES):
        if not path.is_file():
            print(f"plot: missing {path}", file=sys.stderr)
            return 1

    # load the bank with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's sides in the layout's proportion
    box = view.active_cellview().cell.dbbox()
    height = round(SIZE * box.height() / box.width())
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PICTURE), SIZE, height)
    print(f"plot: wrote {PICTURE} ({SIZE} x {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
