#!/usr/bin/env python3
# ==============================================================================
# aid_record.py              A design aid's signoff tables as one record in doc/
# ==============================================================================
"""Write doc/NAME.md from the spec tables of signoff sim runs of both filters.

    python3 records/aid_record.py OUT TITLE TARGET LABEL=FOLDER [LABEL=FOLDER ...]

Each FOLDER is the --out folder of one signoff sim run; its spec/table.md is
copied under LABEL. A folder without its table fails, as does a row whose
status is neither met nor missed (a run that left its figure out).
"""

import sys

from survey import ROOT, tree_name


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    out, title, target, *runs = argv
    lines = [f"# {title}", "",
             f"Written by `make {target}` on tree `{tree_name()}`. Each table is signoff's spec table of "
             "one `signoff sim` run on the extracted blocks; Least and Greatest span the corners "
             "and, for a row with samples, the mismatch samples.", ""]
    failed = False
    for run in runs:
        label, _, folder = run.partition("=")
        table = ROOT / folder / "spec" / "table.md"
        if not table.exists():
            raise FileNotFoundError(f"{table}: no spec table, the run did not finish")
        text = table.read_text()
        for line in text.splitlines()[2:]:
            status = line.rstrip(" |").rsplit("|", 1)[-1].strip()
            if status.replace(" (stretch)", "") not in ("met", "missed"):
                print(f"{table}: a row without its figure: {line}", file=sys.stderr)
                failed = True
        lines += [f"## {label}", "", text.rstrip(), ""]
    (ROOT / out).write_text("\n".join(lines))
    print(f"wrote {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
