#!/usr/bin/env python3
# ==============================================================================
# devices.py                 Kit PCells for one block layout
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: devices.py BLOCK")
    block = sys.argv[1]
    output = ROOT / f"build/layout/{block}_devices.gds"

    # device list from the size table of the block's script
    listing = subprocess.run(["python3", str(ROOT / f"layout/{block}.py"), "--pcells"],
                             check=True, capture_output=True, text=True).stdout
    requests = json.loads(listing)

    layout = db.Layout()
    layout.dbu = 0.001
    for name, (device, parameters) in sorted(requests.items()):
        # The kit's PCells are run one at a time, each turned static under its own name.
        variant = layout.create_cell(device, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"devices: PCell {device} {parameters} failed")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        layout.delete_cell(variant.cell_index())

    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(output), options)
    print(f"devices: {len(requests)} cells in {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
