#!/usr/bin/env python3
# ==============================================================================
# png.py                     Picture of the op-amp layout
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/gds/opamp.gds"
PICTURE = ROOT / "doc/figures/opamp_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if not LAYOUT.is_file():
        sys.exit(f"png: {LAYOUT.relative_to(ROOT)} is missing, run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT))
    view.load_layer_props(str(PROPERTIES))
    # PCell annotations hide the drawing
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), 1600, 700)
    print(f"png: {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
