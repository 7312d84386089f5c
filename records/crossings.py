#!/usr/bin/env python3
# ==============================================================================
# crossings.py               Block benches at the crossing corners
# ==============================================================================

import argparse
import itertools
import re
import sys
import time
import tomllib
from pathlib import Path

from survey import NUMBER, ROOT, read_config, simulate_all, tree_name, tree_text

BUILD = Path("build") / "crossings"
CONFIG = "benches/aids.toml"
ROWS_FROM = "signoff/aaf.toml"
BENCHES = ["opamp", "trimcap", "cutoff", "stability", "startup"]
LOGS = ["run.log", "post.log"]

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
VALUE = re.compile(NUMBER + r"$")


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = number' line of a bench log, as name -> [values]."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not VALUE.match(value):
            raise ValueError(f"unreadable figure line: {line.strip()}")
        found.setdefault(name, []).append(float(value))
    return found


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def variants(at):
    """Folder suffix and label of each run that a row's at table asks for."""
    keys = list(at)
    values = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    for combination in itertools.product(*values):
        yield ("_".join("%s_%s" % pair for pair in zip(keys, combination)),
               ", ".join("%s=%s" % pair for pair in zip(keys, combination)))


def limits(rows):
    """Rows as (bench.figure, run label) -> [row]. Rows over mismatch samples
    are left out, because a crossing runs one sample."""
    found = {}
    for row in rows:
        if "samples" in row:
            continue
        for _, label in variants(row.get("at", {})):
            found.setdefault((row["figure"], label), []).append(row)
    return found


def labels(rows):
    return {suffix: label for row in rows for suffix, label in variants(row.get("at", {}))}


def misses(values, rows):
    return any(("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
               for row in rows for value in values)


def limit_text(rows):
    words = []
    for row in rows:
        if "min" in row and "max" in row:
            text = "%g to %g" % (row["min"], row["max"])
        elif "min" in row:
            text = "at least %g" % row["min"]
        else:
            text = "at most %g" % row["max"]
        text += " " + row.get("unit", "")
        words.append(text.strip() + (" (stretch)" if row.get("stretch") else ""))
    return ", ".join(words)


def cell_text(values, rows):
    text = "%.5g" % values[0]
    if min(values) != max(values):
        text = "%.5g..%.5g" % (min(values), max(values))
    return text + (" (miss)" if misses(values, rows) else "")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(benches, crossings, results, rows):
    """One line per printed figure and run, one column per crossing. results
    maps (bench, crossing) -> {run label: {name: [values]}}, or None for a
    failed sim."""
    lines = ["| Bench | Figure | Limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---:|" * len(crossings)]
    failed = False
    for bench in benches:
        keys = []
        for crossing in crossings:
            for label, figures in (results.get((bench, crossing)) or {}).items():
                keys += [(label, name) for name in figures if (label, name) not in keys]
        for figure, label in rows:
            prefix, _, name = figure.partition(".")
            if prefix == bench and (label, name) not in keys:
                keys.append((label, name))
        if not keys:
            keys = [("", "(no figure)")]

        for label, name in keys:
            bounds = rows.get((bench + "." + name, label), [])
            cells = []
            for crossing in crossings:
                values = (results.get((bench, crossing)) or {}).get(label, {}).get(name)
                if values is None:
                    cells.append("FAILED")
                    failed = True
                else:
                    cells.append(cell_text(values, bounds))
            title = bench + (" " + label if label else "")
            lines.append("| %s | %s | %s | %s |" % (title, name, limit_text(bounds), " | ".join(cells)))
    return "\n".join(lines) + "\n", failed


def read_runs(folder, crossing, known):
    """Figures of every run of one sim, as run label -> {name: [values]}."""
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        suffix = run.name[len(crossing) + 1:]
        if not (run / LOGS[0]).exists():
            raise ValueError(f"no {LOGS[0]} in {run}")
        figures = {}
        for log in LOGS:
            if (run / log).exists():
                for name, values in read_figures((run / log).read_text()).items():
                    figures.setdefault(name, []).extend(values)
        runs[known.get(suffix, suffix)] = figures
    if not runs:
        raise ValueError(f"no run in {folder}")
    return runs


def legend(corners):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | rppd | cap_cmim |",
             "|---|---|---:|---:|---|---|"]
    for corner in corners:
        lines.append("| %s | %s | %g | %g | %s | %s |" % (
            corner["name"], corner["process"], corner["vdd"], corner["temp"],
            corner.get("res", "typ"), corner.get("cap", "typ")))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="run the block benches at the crossing corners")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each in its own folder")
    parser.add_argument("--rows", default=ROWS_FROM, help="configuration whose rows mark the misses")
    parser.add_argument("--out", default=str(BUILD), help="folder for the runs and crossings.md")
    parser.add_argument("--target", default="crossings", help="the make target named in the record")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    arguments = parser.parse_args(argv)
    build = Path(arguments.out)
    start = time.monotonic()
    tree = tree_name()

    corners = tomllib.loads((ROOT / arguments.config).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"no own corner in {arguments.config}")
    crossings = [corner["name"] for corner in corners]
    specification = read_config(arguments.rows).get("spec", [])
    rows = limits(specification)
    known = labels(specification)

    pairs = [(bench, crossing) for bench in arguments.benches for crossing in crossings]

    folders = {build / bench / crossing: (bench, crossing) for bench, crossing in pairs}
    runs = [("%s at %s" % pair, [arguments.config, pair[0], "--corner", pair[1]], out)
            for out, pair in folders.items()]

    def read(out):
        bench, crossing = folders[out]
        return read_runs(ROOT / out / "spec" / bench, crossing, known), []

    values, notes = simulate_all(arguments.signoff, runs, arguments.jobs, read)
    results = dict(zip(pairs, values))

    body, failed = table(arguments.benches, crossings, results, rows)
    text = "\n".join([
        "# Block benches at the crossings", "",
        "Written by `make %s`, which ran `%s sim %s BENCH --corner CROSSING` for %s at "
        "every crossing below, %d runs at a time, on tree %s, in %.0f s." % (
            arguments.target, arguments.signoff, arguments.config, ", ".join(arguments.benches), arguments.jobs,
            tree_text(tree),
            time.monotonic() - start),
        "",
        "## 1. Crossings", "",
        "The crossings pair process, passives, supply and temperature as follows.", "",
        legend(corners),
        "## 2. Figures", "",
        "Every figure that the benches printed is given at each crossing, as a range where a "
        "bench printed it more than once. A figure outside the limit of its row in %s is marked "
        "(miss), whatever corners the row names, and a run that failed or left a figure out "
        "shows FAILED. A row with its own supply or load (at) makes signoff run the bench "
        "again with that setting, and those figures are listed under the bench with the "
        "setting." % arguments.rows, "",
        body,
    ])
    if notes:
        text += "\n## 3. Failed runs\n\n" + "".join("- " + note + "\n" for note in notes)
    (ROOT / build).mkdir(parents=True, exist_ok=True)
    (ROOT / build / "crossings.md").write_text(text)
    print(text, end="")
    return 1 if failed or notes else 0


if __name__ == "__main__":
    sys.exit(main())
