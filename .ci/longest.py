#!/usr/bin/env python3
# ==============================================================================
# longest.py                 Longest simulation runs of a sign-off
# ==============================================================================
"""Print the longest runs under build/signoff, from their files' times.

signoff writes each run's command file (*.cmd) when the run starts, and its
logs until it ends.
"""

import sys
from pathlib import Path

COUNT = 10


def runs(root):
    for command in root.rglob("*.log.cmd"):
        folder = command.parent
        files = [path for path in folder.iterdir() if path.is_file()]
        starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
        ends = [path.stat().st_mtime for path in files]
        yield max(ends) - min(starts), folder.relative_to(root)


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    found = sorted(set(runs(root)), reverse=True)
    if not found:
        print(f"longest: no runs under {root}", file=sys.stderr)
        return 1
    print(f"ci: the {min(COUNT, len(found))} longest of {len(found)} runs under {root}")
    for seconds, folder in found[:COUNT]:
        print(f"  {seconds:7.0f} s  {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
