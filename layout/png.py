#!/usr/bin/env python3
# ==============================================================================
# png.py                     Pictures of the drawn blocks
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("opamp", "bias", "bias4", "trimcap", "aafnet", "aafnet4")
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# long side of every picture, in pixels
PIXELS = 1000


def draw(block):
    layout = ROOT / f"build/gds/{block}.gds"
    picture = ROOT / f"doc/figures/{block}_layout.png"
    if not layout.is_file():
        sys.exit(f"png: {layout.relative_to(ROOT)} is missing, run make gds first")

    # picture in the block's own aspect ratio
    cells = db.Layout()
    cells.read(str(layout))
    box = cells.top_cell().dbbox()
    scale = PIXELS / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)

    view = lay.LayoutView()
    view.load_layout(str(layout))
    view.load_layer_props(str(PROPERTIES))
    # PCell annotations hide the drawing
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), max(width, 400), max(height, 300))
    print(f"png: {picture.relative_to(ROOT)}, {picture.stat().st_size // 1024} kB")


def main():
    for block in sys.argv[1:] or BLOCKS:
        draw(block)


if __name__ == "__main__":
    main()
