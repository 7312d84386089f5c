#!/usr/bin/env python3
# ==============================================================================
# characteristics.py         Datasheet characteristics table from a sign-off run
# ==============================================================================
"""Writes the characteristics tables of doc/datasheet.rst and the results tables of README.md from a run's values.csv.

    python3 doc/characteristics.py RUN_NAME [BUILD_FOLDER]

BUILD_FOLDER holds signoff/NAME of every configuration of that run (default: build). The tables
replace the lines between their marker comments: in the datasheet the characteristics of aaf and
its blocks, the model parameters that the model bench printed at each corner, and the
characteristics of aaf4 and its own blocks; in the README the worst figure of every row over the
corners, for aaf with its blocks and for aaf4 with its own.
"""

import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
MARKERS = {"characteristics": "characteristics", "model": "model parameters",
           "characteristics4": "aaf4 characteristics"}
README_MARKERS = {"results": "results", "results4": "aaf4 results"}
CORNERS = ["typ", "slow_cold", "fast_hot", "fast_cold"]
CONFIGS = ["aaf", "opamp", "bias", "trimcap", "aafnet"]
CONFIGS4 = ["aaf4", "bias4", "aafnet4"]

LABELS = {
    "cutoff": "Cutoff after trim",
    "offset": "Output offset, mean -/+ 3 sigma, 30 samples",
    "cmrr": "CMRR at 10 kHz, worst of 30 samples",
    "thd": "THD, 0.8 Vppd at 20 kHz",
    "pm_dm1": "Phase margin, op-amp 1 loop",
    "pm_dm2": "Phase margin, op-amp 2 loop",
    "pm_cm1": "Phase margin, CM loop 1",
    "pm_cm2": "Phase margin, CM loop 2",
    "noise": "Output noise, 1 kHz to 1 MHz",
    "power": "Supply power",
    "function_typ": "Two-tone rejection, 20 kHz less 1 MHz, at typ",
    "function": "Two-tone rejection, 20 kHz less 1 MHz",
    "startup": "Start-up settling",
    "model_cutoff": "Model cutoff against the extracted filter",
    "offset_4mv": "Output offset within 4 mV",
    "stopband": "Attenuation at 2 MHz on the model",
    "peaking": "Passband peaking",
    "passband_gain": "Passband gain at 1 kHz",
    "model_fc": "Model cutoff at the searched code",
    "pm_dm2_open": "Phase margin, op-amp 2 loop, sampling capacitor open",
    "pm_cm2_open": "Phase margin, CM loop 2, sampling capacitor open",
    "gm_down_cm1": "Downward gain margin, CM loop 1",
    "gm_down_cm2": "Downward gain margin, CM loop 2",
    "startup_fast_low_supply": "Start-up settling, fast devices at 1.08 V",
    "opamp_offset_sigma": "Op-amp input offset sigma, 30 samples",
    "opamp_noise": "Op-amp input noise at 100 kHz",
    "opamp_gbw": "Op-amp loop crossover in integrator 1",
    "opamp_pm": "Op-amp phase margin in integrator 1",
    "opamp_gain_20k": "Loop gain of integrator 2 at 20 kHz",
    "supply_current": "Bias block and both op-amps",
    "trim_switch": "4 Cu trim switch at 1.08 and 1.32 V",
    "noise_resistors": "Output noise of the resistors",
    "noise_op1": "Output noise of op-amp 1",
    "noise_op2": "Output noise of op-amp 2",
    "gm_dm1": "Gain margin, op-amp 1 loop",
    "gm_dm2": "Gain margin, op-amp 2 loop",
    "gm_cm1": "Gain margin, CM loop 1",
    "gm_cm2": "Gain margin, CM loop 2",
    "single_crossing": "Loops that cross 0 dB more than once",
    "single_crossing_opamp": "Op-amp bench loops that cross 0 dB more than once",
    "butterworth_q": "Q fitted from 1 kHz to 1 MHz",
    "trimopen_cutoff": "Cutoff with the trim pins open",
    "trimopen_peaking": "Peaking with the trim pins open",
    "trimopen_current": "Supply current added by open trim pins",
    "trim_pull": "Trim pin pull against a driven pin",
    "opamp_offset_alone_sigma": "Op-amp input offset sigma, ideal resistors, 30 samples",
    "opamp_gm": "Op-amp gain margin in integrator 1",
    "ib_error": "Bias output current error",
    "step_error": "Trim step error against the mean step",
    "r2_ratio": "R2 over the feedback resistor, ratio error",
    "damping_ratio": "Damping over the feedback resistor, ratio error",
    "tie_distance": "N+ to substrate tie, farthest point",
    "wide_spacing": "Gaps under the wide-metal spacing rules",
    "pm_dm3": "Phase margin, op-amp 3 loop",
    "pm_dm4": "Phase margin, op-amp 4 loop",
    "pm_cm3": "Phase margin, CM loop 3",
    "pm_cm4": "Phase margin, CM loop 4",
    "pm_dm4_open": "Phase margin, op-amp 4 loop, sampling capacitor open",
    "pm_cm4_open": "Phase margin, CM loop 4, sampling capacitor open",
    "gm_down_cm3": "Downward gain margin, CM loop 3",
    "gm_down_cm4": "Downward gain margin, CM loop 4",
    "gm_dm3": "Gain margin, op-amp 3 loop",
    "gm_dm4": "Gain margin, op-amp 4 loop",
    "gm_cm3": "Gain margin, CM loop 3",
    "gm_cm4": "Gain margin, CM loop 4",
    "gm_dm4_open": "Gain margin, op-amp 4 loop, sampling capacitor open",
    "gm_cm4_open": "Gain margin, CM loop 4, sampling capacitor open",
    "single_crossing_open": "Loops that cross 0 dB more than once, sampling capacitor open",
    "butterworth_shape": "Response less fourth-order Butterworth, worst from 0.1 to 2 fc",
    "attenuation_2mhz": "Attenuation at 2 MHz",
    "noise_opamps": "Output noise of the four op-amps",
    "ratios": "Resistor ratios against their unit counts, worst",
    "headroom": "Op-amp output headroom to either rail, 0.8 Vppd at each state's peaking frequency",
    "thd_90": "THD, 0.8 Vppd at 20 kHz, against aaf's figure",
}


PARAMETERS = [
    ("code", "Trim code from the search", "{:.0f}"),
    ("a0_db", "Op-amp DC gain (dB)", "{:.1f}"),
    ("gbw_mhz", "Op-amp gain-bandwidth (MHz)", "{:.2f}"),
    ("vn_nv", "Op-amp input noise, white (nV/rtHz)", "{:.1f}"),
    ("fk_khz", "Op-amp flicker corner (kHz)", "{:.1f}"),
    ("cfixed_pf", "Fixed capacitance (pF)", "{:.3f}"),
    ("cbit0_pf", "Bit 0 capacitance (pF)", "{:.4f}"),
    ("cbit1_pf", "Bit 1 capacitance (pF)", "{:.4f}"),
    ("cbit2_pf", "Bit 2 capacitance (pF)", "{:.4f}"),
    ("rin_kohm", "Input resistor, on chip (kohm)", "{:.2f}"),
    ("rdamp_kohm", "Damping resistor (kohm)", "{:.2f}"),
    ("rfb_kohm", "Output feedback resistor (kohm)", "{:.2f}"),
    ("r2_kohm", "R2 (kohm)", "{:.2f}"),
    ("fc_khz", "Model cutoff (kHz)", "{:.2f}"),
    ("fc_transistor_khz", "Transistor cutoff (kHz)", "{:.2f}"),
    ("fc_error_pct", "Model against transistors (%)", "{:.2f}"),
    ("atten_2mhz_db", "Model attenuation at 2 MHz (dB)", "{:.1f}"),
]


class TableError(ValueError):
    pass


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in their order."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        for include in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            found += rows(ROOT / include)
    return found + data.get("spec", [])


def values(path):
    if not path.is_file():
        raise TableError(f"{path}: no such file; the run left no values")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            try:
                number = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
            table.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    return table


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def figure(row, numbers):
    """A corner's figure: one value as it is, several as the worst side or both bounds."""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    if "min" in row and "max" in row:
        return f"{min(numbers):.4g} / {max(numbers):.4g}"
    return f"{min(numbers):.4g}" if "min" in row else f"{max(numbers):.4g}"


def source(row, config):
    bench = row["figure"].split(".")[0]
    if row["name"] == "model_cutoff":
        return "model against extracted"
    if bench == "model":
        return "model"
    return "layout" if bench == "rules" else "extracted"


def table(run, build, configs=CONFIGS):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 10 10 10 10 16", "",
             "   * - Parameter", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for config in configs:
        measured = values(build / "signoff" / config / "spec" / "values.csv")
        for row in rows(ROOT / "signoff" / f"{config}.toml"):
            name = row["name"]
            label = LABELS.get(name, name) + (" (stretch)" if row.get("stretch") else "")
            if config != configs[0]:
                label = f"{config}: {label}"
            lines += [f"   * - {label}", f"     - {limit(row)}"]
            for corner in CORNERS:
                numbers = measured.get(name, {}).get(corner)
                lines.append(f"     - {figure(row, numbers) if numbers else 'not run'}")
            if name not in measured:
                raise TableError(f"row {name} has no value in run {run}")
            lines.append(f"     - {source(row, config)}, {run}")
    return lines


def locked(config):
    """Names of the rows that a configuration takes from the specification's limits files."""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    includes = data.get("include", [])
    names = set()
    for include in [includes] if isinstance(includes, str) else includes:
        names |= {row["name"] for row in rows(ROOT / include)}
    return names


def worst(row, measured):
    """The row's worst figure over its corners, the corners where it lies, and whether it misses."""
    found = [(number, corner) for corner, numbers in measured.items() for number in numbers]
    if "min" in row and "max" in row:
        low, high = min(found), max(found)
        text = f"{low[0]:.4g} to {high[0]:.4g}" if low[0] != high[0] else f"{low[0]:.4g}"
        where = [low[1]] if low[1] == high[1] else [f"{low[1]} to {high[1]}"]
        missed = low[0] < row["min"] or high[0] > row["max"]
    elif "min" in row:
        number, corner = min(found)
        text, where, missed = f"{number:.4g}", [corner], number < row["min"]
    else:
        number, corner = max(found)
        text, where, missed = f"{number:.4g}", [corner], number > row["max"]
    if len(measured) > 1 and all(value == found[0][0] for value, _ in found):
        where = ["all corners"]
    unit = f" {row['unit']}" if row.get("unit") else ""
    return text + unit + (" (missed)" if missed else ""), ", ".join(where)


def summary(run, build, configs):
    """Markdown rows of the README: label, limit, worst figure, where, source and run."""
    lines = ["| Row | Limit | Figure | Where | Source and run |", "|---|---|---|---|---|"]
    for config in configs:
        measured = values(build / "signoff" / config / "spec" / "values.csv")
        own = locked(config)
        for row in rows(ROOT / "signoff" / f"{config}.toml"):
            name = row["name"]
            if name not in measured:
                raise TableError(f"row {name} has no value in run {run}")
            label = LABELS.get(name, name)
            if row.get("stretch"):
                label = f"Stretch: {label}"
            notes = [] if config == configs[0] else [f"`{config}.toml`"]
            if name not in own:
                notes.append("own row")
            if notes:
                label += f" ({', '.join(notes)})"
            text, where = worst(row, measured[name])
            if source(row, config) == "layout":
                where = "drawn cell"
            lines.append(f"| {label} | {limit(row)} | {text} | {where} | {source(row, config)}, `{run}` |")
    return lines


def parameters(run, build):
    """The model bench's printout at each corner, a row per parameter."""
    from aafmeas import fit

    printed = {}
    for corner in CORNERS:
        log = build / "signoff" / "aaf" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise TableError(f"{log}: no such file; the model bench did not run at {corner}")
        try:
            found = fit.figures(log.read_text(), str(log))
            printed[corner] = {name: fit.one(found, name, str(log)) for name, _, _ in PARAMETERS}
        except fit.FitError as error:
            raise TableError(str(error)) from None
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 15 15 15 15", "",
             f"   * - Parameter, run {run}"] + [f"     - {corner}" for corner in CORNERS]
    for name, label, style in PARAMETERS:
        lines.append(f"   * - {label}")
        lines += [f"     - {style.format(printed[corner][name])}" for corner in CORNERS]
    return lines


def between(text, path, begin, end, lines):
    """Put lines between the marker lines begin and end of a file's text (a list of lines)."""
    if begin not in text or end not in text:
        raise TableError(f"{path}: the marker comments '{begin}' and '{end}' are missing")
    start, stop = text.index(begin), text.index(end)
    text[start + 1:stop] = [""] + lines + [""]


def replace(text, key, lines):
    between(text, DATASHEET, f".. {MARKERS[key]}: begin", f".. {MARKERS[key]}: end", lines)


def replace_readme(text, key, lines):
    between(text, README, f"<!-- {README_MARKERS[key]}: begin -->", f"<!-- {README_MARKERS[key]}: end -->", lines)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    run = sys.argv[1]
    build = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build"
    text = DATASHEET.read_text().splitlines()
    replace(text, "characteristics", table(run, build))
    replace(text, "model", parameters(run, build))
    replace(text, "characteristics4", table(run, build, CONFIGS4))
    DATASHEET.write_text("\n".join(text) + "\n")

    text = README.read_text().splitlines()
    replace_readme(text, "results", summary(run, build, ["aaf", "opamp", "bias", "trimcap", "aafnet"]))
    replace_readme(text, "results4", summary(run, build, ["aaf4", "bias4", "aafnet4"]))
    README.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"characteristics: {error}")
