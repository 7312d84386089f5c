#!/usr/bin/env python3
# ==============================================================================
# trim_table.py              Model cutoff at every code and corner
# ==============================================================================

import argparse
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from crossings import read_figures  # noqa: E402
from survey import ROOT, read_config, simulate_all, tree_name, tree_text  # noqa: E402

sys.path.insert(0, str(ROOT))
from aafmeas import fit  # noqa: E402

BUILD = Path("build") / "trim_table"
CONFIG = "benches/aids.toml"
CORNERS_FROM = "signoff/aaf.toml"
BENCH = "model_codes"
LOG = "command.log"
DOCUMENT = Path("doc") / "trim_table.md"
FIGURE = Path("doc") / "figures" / "trim_table.png"

TEMPERATURES = [-40, 27, 85]
CODES = range(8)
TARGET_KHZ = 250.0
DESIGN_PCT = 2.5
CUTOFF_ROW = "model_fc"
ERROR_ROW = "model_cutoff"
SETTINGS = ["process", "vdd", "res", "cap", "hbt", "params"]

# fc_khz and fc_codeN_khz at the chosen code come from separate model runs
# with the same parameters, so they must agree to the printed digit.
AGREEMENT_KHZ = 0.0015


@dataclass(frozen=True)
class Entry:
    code: int
    model_khz: float
    transistor_khz: float
    error_pct: float
    every_khz: tuple

    @property
    def residual_pct(self):
        return 100 * (self.model_khz - TARGET_KHZ) / TARGET_KHZ


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------

def entry(figures, source="log"):
    """The table's figures of one run, from its 'name = number' lines."""
    code = fit.one(figures, "code", source)
    if code not in CODES:
        raise fit.FitError(f"{source}: code {code:g} is not one of 0 to 7")
    found = Entry(code=int(code),
                  model_khz=fit.one(figures, "fc_khz", source),
                  transistor_khz=fit.one(figures, "fc_transistor_khz", source),
                  error_pct=fit.one(figures, "fc_error_pct", source),
                  every_khz=tuple(fit.one(figures, f"fc_code{number}_khz", source) for number in CODES))
    if abs(found.every_khz[found.code] - found.model_khz) > AGREEMENT_KHZ:
        raise fit.FitError(f"{source}: fc_code{found.code}_khz = {found.every_khz[found.code]:g} differs "
                           f"from fc_khz = {found.model_khz:g} at the same code")
    return found


def read_run(folder):
    """The entry of the one bench run under a signoff sim's folder."""
    logs = sorted((folder / "spec" / BENCH).glob("*/" + LOG))
    if len(logs) != 1:
        raise ValueError(f"{len(logs)} files {LOG} under {folder / 'spec' / BENCH}, not one")
    return entry(read_figures(logs[0].read_text()), str(logs[0]))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def legend(corners):
    lines = ["| Corner | Process | Supply (V) | rppd | cap_cmim |",
             "|---|---|---:|---|---|"]
    for corner in corners:
        lines.append("| %s | %s | %g | %s | %s |" % (corner["name"], corner["process"], corner["vdd"],
                                                   corner.get("res", "typ"), corner.get("cap", "typ")))
    return "\n".join(lines) + "\n"


def alike(corners):
    """Sentences on corners that differ in their temperature alone."""
    groups = {}
    for corner in corners:
        settings = repr([corner.get(name) for name in SETTINGS])
        groups.setdefault(settings, []).append(corner["name"])
    return "".join("%s differ in their temperature alone, so at each temperature of this table they "
                   "are run with the same settings.\n" % " and ".join(names)
                   for names in groups.values() if len(names) > 1)


def trim_table(corners, results):
    """One line per corner and temperature at the chosen code. results maps
    (corner, temperature) -> Entry, or None for a failed run."""
    lines = ["| Corner | Temperature (C) | Code | Model (kHz) | Residual (%) | Transistors (kHz) "
             "| Model against transistors (%) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    failed = False
    for corner in corners:
        for temperature in TEMPERATURES:
            found = results.get((corner, temperature))
            if found is None:
                cells = ["FAILED"] * 5
                failed = True
            else:
                cells = ["%d" % found.code, "%.2f" % found.model_khz, "%+.2f" % found.residual_pct,
                         "%.2f" % found.transistor_khz, "%+.2f" % found.error_pct]
            lines.append("| %s | %d | %s |" % (corner, temperature, " | ".join(cells)))
    return "\n".join(lines) + "\n", failed


def code_table(corners, results):
    """Model cutoff at every code, the chosen code in bold."""
    lines = ["| Corner | Temperature (C) | " + " | ".join("%d" % number for number in CODES) + " |",
             "|---|---:|" + "---:|" * len(CODES)]
    for corner in corners:
        for temperature in TEMPERATURES:
            found = results.get((corner, temperature))
            if found is None:
                cells = ["FAILED"] * len(CODES)
            else:
                cells = [("**%.2f**" if number == found.code else "%.2f") % value
                         for number, value in zip(CODES, found.every_khz)]
            lines.append("| %s | %d | %s |" % (corner, temperature, " | ".join(cells)))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Findings
# ------------------------------------------------------------------------------

def where(key, found):
    return "%s at %d C (code %d)" % (key[0], key[1], found.code)


def findings(corners, results, rows):
    """Plain sentences on the residuals, the rows and the codes."""
    done = {key: found for key, found in results.items() if found is not None}
    if not done:
        return "No run gave figures, so nothing can be said of the residuals.\n"
    row = rows[CUTOFF_ROW]
    low, high = row["min"], row["max"]
    sentences = []

    key, found = max(done.items(), key=lambda item: abs(item[1].residual_pct))
    sentences.append("The largest residual is %+.2f %% (%.2f kHz), %s." % (
        found.residual_pct, found.model_khz, where(key, found)))

    outside = [where(key, found) for key, found in done.items() if not low <= found.model_khz <= high]
    if outside:
        sentences.append("%d of %d model cutoffs lie outside the %g to %g kHz row (%s): %s." % (
            len(outside), len(done), low, high, row["name"], ", ".join(outside)))
    else:
        sentences.append("Every model cutoff at the chosen code lies within the %g to %g kHz row (%s), "
                         "which allows %+.0f to %+.0f %%." % (low, high, row["name"],
                                                                100 * (low - TARGET_KHZ) / TARGET_KHZ,
                                                                100 * (high - TARGET_KHZ) / TARGET_KHZ))

    beyond = [where(key, found) for key, found in done.items() if abs(found.residual_pct) > DESIGN_PCT]
    if beyond:
        sentences.append("%d of %d runs exceed the ±%.1f %% design target: %s." % (
            len(beyond), len(done), DESIGN_PCT, ", ".join(beyond)))
    else:
        sentences.append("Every run holds the ±%.1f %% design target." % DESIGN_PCT)

    row = rows[ERROR_ROW]
    key, found = max(done.items(), key=lambda item: abs(item[1].error_pct))
    sentences.append("The largest error of the model against the transistor cutoff is %+.2f %%, %s, "
                     "against the %g to %g %% row (%s)." % (found.error_pct, where(key, found),
                                                           row["min"], row["max"], row["name"]))

    codes = {corner: {found.code for (name, _), found in done.items() if name == corner} for corner in corners}
    split = [corner for corner, chosen in codes.items() if len(chosen) > 1]
    if split:
        sentences.append("The search picked different codes at the temperatures of %s." % ", ".join(split))
    else:
        sentences.append("The search picked the same code at every temperature of a corner (%s)." % ", ".join(
            "%s %d" % (corner, next(iter(chosen))) for corner, chosen in codes.items() if chosen))
    sentences.append("The code is chosen at 27 C and held, so the residuals at -40 and 85 C include the "
                     "cutoff's drift with temperature.")

    missing = len(results) - len(done)
    if missing:
        sentences.append("Runs that failed (%d of %d) show FAILED in the tables." % (missing, len(results)))
    return " ".join(sentences) + "\n"


def plot(corners, results, name, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))

    # Corners apart in temperature alone lie on one curve at 27 C, so every
    # other curve is dashed with open markers to leave both visible.
    for index, corner in enumerate(corners):
        found = results.get((corner, 27))
        if found is None:
            continue
        line, = axes.plot(list(CODES), found.every_khz, "o-" if index % 2 == 0 else "s--", markersize=4,
                          fillstyle="full" if index % 2 == 0 else "none", label=corner)
        axes.plot(found.code, found.model_khz, "o", markersize=9, fillstyle="none", color=line.get_color())
    axes.axhline(TARGET_KHZ, color="grey", linewidth=0.6)
    for edge in (1 - DESIGN_PCT / 100, 1 + DESIGN_PCT / 100):
        axes.axhline(TARGET_KHZ * edge, color="grey", linewidth=0.6, linestyle="--")
    axes.set(xlabel="trim code", ylabel="model cutoff (kHz)", xticks=list(CODES))
    axes.set_title(f"Model cutoff at 27 C, fitted to the extracted blocks, {name}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="tabulate the model's cutoff at every code and corner")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, each in its own folder")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    tree = tree_name()
    name = "trim-table-" + tree

    configuration = read_config(CORNERS_FROM)
    corners = configuration.get("corner", [])
    if not corners:
        raise ValueError(f"no corner in {CORNERS_FROM}")
    rows = {}
    for wanted in (CUTOFF_ROW, ERROR_ROW):
        found = [row for row in configuration.get("spec", []) if row["name"] == wanted]
        if len(found) != 1 or not {"min", "max"} <= set(found[0]):
            raise ValueError(f"{CORNERS_FROM} needs one row {wanted} with min and max")
        rows[wanted] = found[0]
    names = [corner["name"] for corner in corners]
    keys = [(corner, temperature) for corner in names for temperature in TEMPERATURES]

    runs = []
    for corner, temperature in keys:
        out = BUILD / ("%s_temp_%d" % (corner, temperature))
        shutil.rmtree(ROOT / out, ignore_errors=True)
        runs.append(("%s at %d C" % (corner, temperature),
                     [arguments.config, BENCH, "--corner", corner, "--at", "temp=%d" % temperature], out))
    values, notes = simulate_all(arguments.signoff, runs, arguments.jobs,
                                 lambda out: (read_run(ROOT / out), []))
    results = dict(zip(keys, values))

    trim, failed = trim_table(names, results)
    codes = code_table(names, results)
    same = alike(corners)
    plot(names, results, name, ROOT / FIGURE)
    seconds = time.monotonic() - start
    text = "\n".join([
        "# Trim table on the Verilog-A model", "",
        "The cutoff is trimmed by the 3-bit capacitor code, C(code) = Cu (14 + code), which the search "
        "in `benches/trim.inc` chooses at each corner's process and passives at 27 C and 1.2 V and "
        "which is then held. At each corner and temperature the model bench fits the Verilog-A "
        "model to the op-amp, trim capacitor and resistor benches on the blocks that "
        "`signoff/aaf.toml` extracts, and gives the model's cutoff at every code. The transistor "
        "cutoff comes from the same run, on the same blocks.", "",
        "Written by `make trim-table` (run `%s`), which ran `%s sim %s %s --corner CORNER --at temp=T` "
        "at %s and at %s C, %d runs at a time, on tree %s, in %.0f s." % (
            name, arguments.signoff, arguments.config, BENCH, ", ".join(names),
            ", ".join("%d" % temperature for temperature in TEMPERATURES), arguments.jobs,
            tree_text(tree), seconds),
        "",
        "## 1. Corners", "",
        "Every corner keeps its process, supply and passives at each of the three temperatures.", "",
        legend(corners) + ("\n" + same if same else ""),
        "## 2. Cutoff at the chosen code", "",
        "The table gives the chosen code, the model's cutoff at that code with its residual against "
        "%g kHz, and the transistor cutoff with the model's error against it. A run that failed or "
        "left a figure out shows FAILED." % TARGET_KHZ, "",
        trim,
        "## 3. Model cutoff at every code", "",
        "The model's cutoff in kHz at each code is given below, the chosen code in bold.", "",
        codes,
        "## 4. Findings", "",
        findings(names, results, rows),
        "![Model cutoff against code at 27 C](figures/trim_table.png)", "",
        "*Model cutoff against trim code at 27 C, one curve for each corner with its chosen code "
        "circled, and 250 kHz with the ±%.1f %% design target marked. Model fitted to the "
        "extracted blocks, run `%s`.*" % (
            DESIGN_PCT, name), "",
    ])
    if notes:
        text += "\n## 5. Failed runs\n\n" + "".join("- " + note + "\n" for note in notes)
    (ROOT / DOCUMENT).write_text(text)
    print(text, end="")
    return 1 if failed or notes else 0


if __name__ == "__main__":
    sys.exit(main())
