#!/usr/bin/env python3
"""Pictures of the drawn blocks."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bank", "vco", "varactor")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 480


def picture(gds, output):
    """Draw one GDS into a PNG with the kit's colours, every level shown."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's sides in the layout's proportion
    box = view.active_cellview().cell.dbbox()
    height = round(SIZE * box.height() / box.width())
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), SIZE, height)
    print(f"plot: wrote {output} ({SIZE} x {height} pixels)")


def main():
    sources = [ROOT / f"build/layout/{block}.gds" for block in BLOCKS]
    missing = [path for path in sources + [PROPERTIES] if not path.is_file()]
    if missing:
        print(f"plot: missing {', '.join(map(str, missing))}", file=sys.stderr)
        return 1
    for block, gds in zip(BLOCKS, sources):
        picture(gds, ROOT / f"doc/layout_{block}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
