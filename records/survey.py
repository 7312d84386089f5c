#!/usr/bin/env python3
# ==============================================================================
# survey.py                  Saturation margin of every MOS device
# ==============================================================================

import argparse
import concurrent.futures
import fnmatch
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = Path("build") / "survey"
CONFIG = "benches/aids.toml"
CORNERS_FROM = "signoff/aaf.toml"
BENCH = "survey"
TOP = "aaf"
DUT = "xdut"

MARGIN = 0.05
QUANTITIES = ["ids", "vds", "vdss", "vgs", "vth"]
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE_LINE = re.compile(r"device\s+(\S+)" + (r"\s+(" + NUMBER + r")") * len(QUANTITIES) + r"\s*$")

# Devices marked by role, not judged
# A pattern that matches no device stops the survey, because the list has
# then fallen behind the netlists. The nulling resistors are rppd, so no
# compensation device needs an entry.
ROLES = [
    # cell       instance    role
    ("trimcap",  "xs*",      "switch"),      # series switch, triode when on
    ("trimcap",  "xt[np]*",  "tie"),         # free-plate tie, triode or off
    ("trimcap",  "xd*",      "driver"),      # static inverter at a rail
    ("opamp",    "xms[pn]",  "start-up"),    # pull-down, off once running
    ("opamp",    "xmss",     "start-up"),    # sense, triode with su near ground
    ("bias",     "xmp[ud]*", "pull"),        # trim pin pull, at zero VDS on a pin at its default
]


# ------------------------------------------------------------------------------
# Configuration and tree
# ------------------------------------------------------------------------------

def read_config(path, root=ROOT):
    """A configuration with its includes, lists of tables joined."""
    data = tomllib.loads((root / path).read_text())
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def tree_name():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("git describe failed: " + result.stderr.strip())
    return result.stdout.strip()


def tree_text(start):
    """The tree at the start of a run, and at its end where that differs."""
    end = tree_name()
    return "`%s`" % start + ("" if end == start else " (`%s` at the end)" % end)


def complaint(result):
    """What signoff said about a failed sim, without its passed rows."""
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()
             if line.strip() and ", met on" not in line and not line.startswith("Not a sign-off")]
    return " / ".join(lines) or "no message"


def simulate(signoff, arguments, out, jobs=1):
    """One signoff sim into its own folder; its printout is kept beside the runs."""
    command = [signoff, "sim", *arguments, "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    return result


ROW_LINE = re.compile(r"^row (\w+), (\w[\w ]*?)(?: \(stretch\))?:", re.M)


def rows_missed(result):
    """Names of the rows that missed, where a sim exited 1 only because rows missed.

    Empty when the sim exited 0, or when any row has no figure or the sim failed
    for another reason, so that such a run stays a failure.
    """
    if result.returncode != 1:
        return []
    rows = ROW_LINE.findall(result.stdout or "")
    if not rows or any(status not in ("met", "missed") for _, status in rows):
        return []
    return [name for name, status in rows if status == "missed"]


def simulate_all(signoff, runs, jobs, read):
    """Each run (label, arguments, out) as its own signoff sim, jobs at once, then read(out).

    read gives a value and a list of notes. A sim that fails or a folder that read cannot take
    gives None and a note instead, so that the caller records the failure. A sim that exited
    only because rows missed is read like any other: its figures mark their own misses.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        finished = list(pool.map(lambda run: simulate(signoff, run[1], run[2]), runs))

    values, notes = [], []
    for (label, _, out), result in zip(runs, finished):
        missed = rows_missed(result)
        if result.returncode != 0 and not missed:
            notes.append(f"{label}: signoff sim exited {result.returncode}: {complaint(result)}")
            values.append(None)
            continue
        try:
            value, extra = read(out)
        except (OSError, ValueError) as error:
            notes.append(f"{label}: {error}")
            values.append(None)
            continue
        values.append(value)
        notes += [f"{label}: {note}" for note in extra]
    return values, notes


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: tuple
    cell: str
    model: str

    @property
    def name(self):
        return ".".join(self.path)

    def vector(self, quantity):
        return "@n.%s.%s.n%s[%s]" % (DUT, self.name, self.model, quantity)


def read_cells(texts):
    """Instances of every subcircuit, as cell -> [(instance, cell)]."""
    cells = {}
    body = None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                if words[1] in cells:
                    raise ValueError(f"subcircuit {words[1]} is defined twice")
                body = cells[words[1]] = []
            elif words[0] == ".ends":
                body = None
            elif body is not None and words[0].startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                body.append((words[0], positional[-1]))
    return cells


def devices(cells, cell=TOP, path=()):
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlists")
    found = []
    for instance, child in cells[cell]:
        if MOS.match(child):
            found.append(Device(path + (instance,), cell, child))
        elif child in cells:
            found += devices(cells, child, path + (instance,))
    return found


def roles(found):
    """Role of each listed device, by its cell and instance name."""
    assigned = {}
    for cell, pattern, role in ROLES:
        matched = [device for device in found
                   if device.cell == cell and fnmatch.fnmatch(device.path[-1], pattern)]
        if not matched:
            raise ValueError(f"role '{role}': no device of {cell} matches {pattern}")
        for device in matched:
            assigned.setdefault(device.name, role)
    return assigned


def probe_files(found):
    """The save and print lines of the deck."""
    save = ["save " + " ".join(device.vector(q) for q in QUANTITIES) for device in found]
    show = []
    for device in found:
        for quantity in QUANTITIES:
            show.append("let survey_%s = %s[survey_last]" % (quantity, device.vector(quantity)))
        show.append('echo "device %s %s"' % (device.name,
                                             " ".join("$&survey_" + q for q in QUANTITIES)))
    return "\n".join(save) + "\n", "\n".join(show) + "\n"


# ------------------------------------------------------------------------------
# Printout and table
# ------------------------------------------------------------------------------

def read_printout(text):
    """Device lines of a run log as name -> {quantity: value}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("device"):
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable device line: {line}")
        found[match.group(1)] = dict(zip(QUANTITIES, map(float, match.groups()[1:])))
    return found


def figures(values):
    # PSP gives PMOS quantities in the on direction (vds is VSD, ids flows
    # from source to drain), so one formula serves both types.
    return {
        "vds": values["vds"],
        "vdsat": values["vdss"],
        "margin": values["vds"] - values["vdss"],
        "overdrive": values["vgs"] - values["vth"],
        "id": values["ids"],
    }


def table(found, assigned, corners, results):
    """Markdown sections: devices under the margin, then every device.
    results maps corner -> {device: values}, or None for a failed run."""
    rows = []
    low = {}
    for device in found:
        for corner in corners:
            values = (results.get(corner) or {}).get(device.name)
            role = assigned.get(device.name, "")
            if values is None:
                rows.append([device.name, corner] + ["FAILED"] * 5 + [role])
                continue
            figure = figures(values)
            flag = role
            if not role and figure["margin"] < MARGIN:
                flag = "under 50 mV"
                low.setdefault(device.name, []).append((figure["margin"], corner, figure))
            rows.append([device.name, corner,
                         "%.1f" % (1e3 * figure["vds"]), "%.1f" % (1e3 * figure["vdsat"]),
                         "%.1f" % (1e3 * figure["margin"]), "%.1f" % (1e3 * figure["overdrive"]),
                         "%.3f" % (1e6 * figure["id"]), flag])

    lines = ["## 1. Devices under 50 mV", ""]
    if low:
        lines += ["Every judged device whose margin falls below 50 mV at some corner is listed "
                  "with its worst corner.", "",
                  "| Device | Worst corner | Margin (mV) | VDS (mV) | VDsat (mV) | Corners under 50 mV |",
                  "|---|---|---:|---:|---:|---|"]
        for name, entries in sorted(low.items(), key=lambda item: min(item[1])[0]):
            margin, corner, figure = min(entries, key=lambda entry: entry[0])
            lines.append("| %s | %s | %.1f | %.1f | %.1f | %s |" % (
                name, corner, 1e3 * margin, 1e3 * figure["vds"], 1e3 * figure["vdsat"],
                ", ".join(entry[1] for entry in entries)))
    else:
        lines.append("No judged device falls below 50 mV at any corner.")

    lines += ["", "## 2. Every device", "",
              "The table gives every MOS device at every corner. Margin is VDS - VDsat, positive "
              "when saturated, and devices with a role are marked, not judged.", "",
              "| Device | Corner | VDS (mV) | VDsat (mV) | Margin (mV) | VGS - VTH (mV) | ID (uA) | Flag |",
              "|---|---|---:|---:|---:|---:|---:|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    failed = any("FAILED" in row for row in rows)
    return "\n".join(lines) + "\n", failed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="survey the saturation margin of every MOS device")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    tree = tree_name()

    found = devices(read_cells(path.read_text() for path in sorted(CELLS.glob("*.spice"))))
    assigned = roles(found)
    save, show = probe_files(found)
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / BUILD / "save.inc").write_text(save)
    (ROOT / BUILD / "print.inc").write_text(show)

    corners = [corner["name"] for corner in read_config(CORNERS_FROM).get("corner", [])]
    if not corners:
        raise ValueError(f"no corner in {CORNERS_FROM}")

    results = {}
    notes = []
    for corner in corners:
        out = BUILD / corner
        result = simulate(arguments.signoff,
                          [arguments.config, BENCH, "--corner", corner, "--schematic"], out)
        log = ROOT / out / "spec" / BENCH / corner / "run.log"
        if result.returncode != 0 or not log.exists():
            notes.append(f"{corner}: signoff sim exited {result.returncode}: {complaint(result)}")
            results[corner] = None
            continue
        try:
            results[corner] = read_printout(log.read_text())
        except ValueError as error:
            notes.append(f"{corner}: {error}")
            results[corner] = None

    body, failed = table(found, assigned, corners, results)
    header = [
        "# Operating-point survey", "",
        "Written by `make survey`, which ran `%s sim %s %s --corner CORNER --schematic` at %s, "
        "on tree %s, in %.0f s. Each corner's trim search runs first, and the figures are "
        "the last point of a 20 us transient that starts from the operating point." % (
            arguments.signoff, arguments.config, BENCH, ", ".join(corners), tree_text(tree),
            time.monotonic() - start),
        "",
    ]
    if notes:
        header += ["Failed runs:", ""] + ["- " + note for note in notes] + [""]
    text = "\n".join(header) + "\n" + body
    (ROOT / BUILD / "survey.md").write_text(text)
    print(text, end="")
    return 1 if failed or notes else 0


if __name__ == "__main__":
    sys.exit(main())
