#!/usr/bin/env python3
# ==============================================================================
# usage_notes.py             Trim steps, output shorts and bias faults
# ==============================================================================

import argparse
import re
import sys
import time
from pathlib import Path

from crossings import read_figures
from survey import ROOT, read_config, simulate_all, tree_name, tree_text

BUILD = Path("build") / "usage"
CONFIG = "benches/usage.toml"
RECORD = Path("doc") / "usage_notes.md"
CORNERS = ["typ", "slow_cold", "fast_hot", "fast_cold"]
MISSING = "no figure"

# Lines the decks print in place of a figure
MESSAGE = re.compile(r".*\bno (?:\w+ )?figure\s*$")

STEPS = [("34", "3 to 4"), ("43", "4 to 3"), ("07", "0 to 7"), ("70", "7 to 0")]
INPUTS = [("dc", "DC"), ("sine", "20 kHz sine")]
RAILS = [("ground", "outp to ground"), ("supply", "outp to vdd")]
BIAS = [("normal", "5 uA"), ("open", "open"), ("tied", "tied to vdd")]
PASS_DB = 1.0


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
# Each row is (condition, quantity, figure, format).

def trimstep_rows():
    rows = []
    for input_name, input_label in INPUTS:
        for step, step_label in STEPS:
            condition = "%s, %s" % (step_label, input_label)
            rows.append((condition, "Glitch (mV)", "%s_%s_glitch_mv" % (input_name, step), "%.1f"))
            rows.append((condition, "Settling to 1 mV (us)", "%s_%s_settle_us" % (input_name, step), "%.2f"))
    return rows


def short_rows():
    rows = []
    for rail, label in RAILS:
        rows += [
            (label, "outp before the short (V)",        rail + "_outp_v",       "%.3f"),
            (label, "Supply current before (uA)",       rail + "_idle_ua",      "%.1f"),
            (label, "Supply current, shorted (mA)",     rail + "_idd_ma",       "%.3f"),
            (label, "Peak supply current (mA)",         rail + "_idd_peak_ma",  "%.3f"),
            (label, "Current in the short (mA)",        rail + "_short_ma",     "%.3f"),
            (label, "Recovery to 1 % (us)",             rail + "_recover_us",   "%.2f"),
        ]
    return rows


def ibias_rows():
    rows = []
    for case, label in BIAS:
        rows += [
            (label, "Output common mode (mV)",          case + "_cm_mv",        "%.1f"),
            (label, "Differential output (mV)",         case + "_out_mv",       "%.1f"),
            (label, "Supply current (uA)",              case + "_idd_ua",       "%.1f"),
            (label, "Drift over 100 us (mV)",           case + "_drift_mv",     "%.2f"),
            (label, "Gain at 20 kHz (dB)",              case + "_gain_db",      "%.2f"),
        ]
    return rows


BENCHES = {
    "usage_trimstep": trimstep_rows(),
    "usage_short":    short_rows(),
    "usage_ibias":    ibias_rows(),
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(folder, bench):
    """Figures of the one run of a bench under a sim's --out folder, and the deck's messages."""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise ValueError(f"{folder}: {len(runs)} run folders of {bench}, expected one")
    log = runs[0] / "run.log"
    if not log.exists():
        raise ValueError(f"no run.log in {runs[0]}")
    text = log.read_text()
    messages = [line.strip() for line in text.splitlines() if MESSAGE.match(line)]
    return read_figures(text), messages


def value(figures, name):
    """One figure, None where the run left it out."""
    values = (figures or {}).get(name)
    if values is None:
        return None
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def gaps(bench, figures):
    """Figures of a bench's table that a run left out."""
    return [figure for _, _, figure, _ in BENCHES[bench] if value(figures, figure) is None]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def spread(values, form):
    shown = [entry for entry in values if entry is not None]
    if not shown:
        return MISSING
    low, high = form % min(shown), form % max(shown)
    return low if low == high else "%s to %s" % (low, high)


def table(bench, results, corners=CORNERS):
    """Markdown table of a bench, one column per corner. results maps
    (bench, corner) to figures, or None for a failed run."""
    lines = ["| Condition | Figure | " + " | ".join(corners) + " | Over corners |",
             "|---|---|" + "---:|" * len(corners) + "---:|"]
    missing = False
    for condition, quantity, figure, form in BENCHES[bench]:
        values = [value(results.get((bench, corner)), figure) for corner in corners]
        missing |= None in values
        cells = [MISSING if entry is None else form % entry for entry in values]
        lines.append("| %s | %s | %s | %s |" % (condition, quantity, " | ".join(cells),
                                                spread(values, form)))
    return "\n".join(lines) + "\n", missing


def passing(results, corners=CORNERS):
    """Table of whether each bias case passes 20 kHz, against normal bias at the same corner."""
    lines = ["| Bias input | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for case, label in BIAS[1:]:
        cells = []
        for corner in corners:
            figures = results.get(("usage_ibias", corner))
            gain, normal = value(figures, case + "_gain_db"), value(figures, "normal_gain_db")
            if gain is None or normal is None:
                cells.append(MISSING)
            else:
                cells.append("yes" if abs(gain - normal) <= PASS_DB else "no")
        lines.append("| %s | %s |" % (label, " | ".join(cells)))
    return "\n".join(lines) + "\n"


def worst(results, bench, figure, corners=CORNERS, highest=True):
    """Largest (or smallest) value of a figure over corners, with its corner."""
    found = [(value(results.get((bench, corner)), figure), corner) for corner in corners]
    found = [entry for entry in found if entry[0] is not None]
    if not found:
        return None
    return max(found) if highest else min(found)


def trimstep_findings(results):
    glitches = [(worst(results, "usage_trimstep", "%s_%s_glitch_mv" % (name, step)), label, step_label)
                for name, label in INPUTS for step, step_label in STEPS]
    settles = [(worst(results, "usage_trimstep", "%s_%s_settle_us" % (name, step)), label, step_label)
               for name, label in INPUTS for step, step_label in STEPS]
    glitches = [entry for entry in glitches if entry[0] is not None]
    settles = [entry for entry in settles if entry[0] is not None]
    if not glitches or not settles:
        return "No trim step gave its figures, so nothing can be said of them."
    (glitch, corner), label, step = max(glitches)
    (settle, settle_corner), settle_label, settle_step = max(settles)
    return ("The largest glitch is %.1f mV, for the step from %s with the %s input at %s. The "
            "slowest step settles to within 1 mV of the reference %.2f us after the code changes "
            "(%s, %s input, %s)." % (glitch, step, label, corner, settle, settle_step, settle_label,
                                     settle_corner))


def short_findings(results):
    sentences = []
    for rail, label in RAILS:
        current = worst(results, "usage_short", rail + "_idd_ma")
        recovery = worst(results, "usage_short", rail + "_recover_us")
        if current is None or recovery is None:
            sentences.append("The short of %s left figures out at some corner." % label)
            continue
        sentences.append("With %s the supply current is at most %.2f mA (%s), and the outputs are "
                         "back within 1 %% of their levels %.2f us after release at worst (%s)."
                         % (label, current[0], current[1], recovery[0], recovery[1]))
    return " ".join(sentences)


def ibias_findings(results):
    sentences = []
    for case, label in BIAS[1:]:
        found = {quantity: [value(results.get(("usage_ibias", corner)), case + "_" + quantity)
                            for corner in CORNERS]
                 for quantity in ("idd_ua", "cm_mv", "drift_mv", "gain_db")}
        if any(None in values for values in found.values()):
            sentences.append("The case with the bias input %s left figures out at some corner." % label)
            continue
        moving = ""
        if max(found["drift_mv"]) > 1:
            moving = " and still moves by up to %.1f mV in 100 us" % max(found["drift_mv"])
        sentences.append("With the bias input %s the filter draws %s uA, its output common mode is "
                         "%s mV at 500 us%s, and its gain at 20 kHz is %s dB." % (
                             label, spread(found["idd_ua"], "%.1f"), spread(found["cm_mv"], "%.1f"),
                             moving, spread(found["gain_db"], "%.2f")))
    return " ".join(sentences)


def corner_table(corners, codes):
    """Corner settings from the configuration, with the code the trim search chose."""
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | rppd | cap_cmim | Trim code |",
             "|---|---|---:|---:|---|---|---:|"]
    for corner in corners:
        code = codes.get(corner["name"])
        lines.append("| %s | %s | %g | %g | %s | %s | %s |" % (
            corner["name"], corner["process"], corner["vdd"], corner["temp"],
            corner.get("res", "typ"), corner.get("cap", "typ"),
            code or MISSING))
    return "\n".join(lines) + "\n"


def record(results, corners, notes, command, tree, name, seconds, jobs):
    """The usage note and whether any figure is missing."""
    codes = {}
    for corner in corners:
        found = [value(results.get((bench, corner["name"])), "code") for bench in ("usage_short", "usage_ibias")]
        found = sorted(set(code for code in found if code is not None))
        if found:
            codes[corner["name"]] = ", ".join("%d" % code for code in found)
    trimstep, missing_trimstep = table("usage_trimstep", results)
    short, missing_short = table("usage_short", results)
    ibias, missing_ibias = table("usage_ibias", results)
    missing = missing_trimstep or missing_short or missing_ibias

    lines = [
        "# Usage notes: trim steps, output shorts and bias faults", "",
        "The filter `aaf` takes its trim code on three static pins, sinks its 5 uA bias at pin "
        "`ibias` and drives the 2 pF sampling capacitors of the SAR ADC from `outp` and `outn`. "
        "This note gives what the outputs do when the code changes while the filter runs, when "
        "`outp` is shorted to a rail and released, and when the bias input is open or tied to "
        "the supply. None of these is a row of the specification.", "",
        "Written by `make usage-notes` (run `%s`), which ran `%s` for each bench at %s, "
        "%d runs at a time, on tree %s, in %.0f s." % (
            name, command, ", ".join(corner["name"] for corner in corners), jobs, tree, seconds), "",
        "## 1. Method", "",
        "Every run simulates the filter with the blocks that `signoff/aaf.toml` extracts from "
        "their layouts, at the corners below. The short and bias decks first run the trim search "
        "of `benches/trim.inc` and keep its code, and every deck checks the healthy filter with "
        "`benches/guard.inc` before the fault is applied.", "",
        corner_table(corners, codes),
        "`benches/usage_trimstep.sp` drives a second filter at the final code throughout, from "
        "the same source, and reads the deviation of the stepped filter's differential output "
        "from it. Each step is a transient from the operating point at the first code, with all "
        "three pins switched in 10 ns at 12.5 us and 20 us of simulation after. The input is "
        "either 0.4 V differential DC or a 20 kHz sine of 0.4 V peak differential, whose crest "
        "falls at the step. The glitch is the peak deviation after the step, and the settling "
        "time runs from the step to the last sample more than 1 mV from the reference, read at "
        "the 20 ns print step.", "",
        "`benches/usage_short.sp` closes a 1 ohm switch from `outp` to ground, or to `vdd` so "
        "that the short draws through the supply, from 5 to 25 us of a transient that starts "
        "from the operating point with 0.4 V differential DC at the input. The supply current "
        "is averaged over the last 10 us of the short, and the recovery time runs from the "
        "release to the last sample at which either output is more than 1 % from its level "
        "before the short.", "",
        "`benches/usage_ibias.sp` starts each case from 0 V with a 10 us supply ramp and "
        "0.4 V differential DC at the input. The output common mode, differential output and "
        "supply current are averaged from 450 to 500 us. A 20 kHz sine of 0.2 V peak "
        "differential is then added, and its gain is read from the fundamental over the period "
        "from 550 to 600 us. The bias input is open with the bias source set to 0, or tied to "
        "`vdd` through 1 ohm. With the input open only leakage biases the op-amps, and their "
        "outputs move for milliseconds. The figures are those at 500 us, and the drift row "
        "gives the larger change of either output from its average over 350 to 400 us.", "",
        "## 2. Trim code changed while running", "",
        "Each step rewrites all three trim pins at once while the filter runs. " +
        trimstep_findings(results) +
        " The table gives each step at each corner.", "",
        trimstep,
        "## 3. Output shorted to a rail", "",
        "`outp` was shorted for 20 us and released. " + short_findings(results) +
        " The table gives the figures at each corner.", "",
        short,
        "## 4. Bias input open or tied to the supply", "",
        ibias_findings(results) + " The table gives every case at each corner, normal bias "
        "first, from the same deck.", "",
        ibias,
        "The filter passes 20 kHz where its gain lies within %g dB of the gain with normal "
        "bias at the same corner, as the table below gives." % PASS_DB, "",
        passing(results),
    ]
    text = "\n".join(lines)
    if notes:
        text += "\n## 5. Runs without figures\n\n" + "".join("- " + note + "\n" for note in notes)
    return text, missing or bool(notes)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="trim steps, output shorts and bias faults at every corner")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, each in its own folder")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    tree = tree_name()
    name = "usage-notes-" + tree

    settings = {corner["name"]: corner for corner in read_config(arguments.config).get("corner", [])}
    absent = [corner for corner in CORNERS if corner not in settings]
    if absent:
        raise ValueError(f"{arguments.config} has no corner {', '.join(absent)}")
    corners = [settings[corner] for corner in CORNERS]

    # The trim step runs are the longest, so they start first.
    keys = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    runs = [("%s at %s" % key, [arguments.config, key[0], "--corner", key[1]], BUILD / key[0] / key[1])
            for key in keys]

    def read(out):
        bench = Path(out).parent.name
        figures, messages = read_run(ROOT / out, bench)
        left_out = gaps(bench, figures)
        if left_out and not messages:
            messages = ["%s left out without a message" % ", ".join(left_out)]
        return figures, messages

    values, notes = simulate_all(arguments.signoff, runs, arguments.jobs, read)
    results = dict(zip(keys, values))

    seconds = time.monotonic() - start
    command = "%s sim %s BENCH --corner CORNER -j 1 --out %s/BENCH/CORNER" % (
        arguments.signoff, arguments.config, BUILD)
    text, failed = record(results, corners, notes, command, tree_text(tree), name, seconds,
                          arguments.jobs)
    (ROOT / RECORD).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
