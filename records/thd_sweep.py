#!/usr/bin/env python3
# ==============================================================================
# thd_sweep.py               THD against output amplitude and tone
# ==============================================================================

import argparse
import math
import sys
import time
from pathlib import Path

from crossings import read_figures
from survey import ROOT, simulate_all, tree_name, tree_text

BUILD = Path("build") / "thd_sweep"
CONFIG = "benches/aids.toml"
BENCH = "thd_sweep"
CORNER = "slow_cold"
RECORD = Path("doc") / "thd_sweep.md"
FIGURE = Path("doc") / "figures" / "thd_sweep.png"
LOGS = ["run.log", "post.log"]

TONES = [5e3, 10e3, 20e3, 50e3, 100e3]
LEVELS = [200, 400, 600, 800, 1000, 1200]      # output mVppd, the deck's loop
LIMIT_DBC = -60.0
CUTOFF = 250e3


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(folder):
    """Figures of the one run under a sim's --out folder, as name -> [values], and its guard failures."""
    runs = sorted(path for path in (folder / "spec" / BENCH).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise ValueError(f"{folder}: {len(runs)} run folders of {BENCH}, expected one")
    if not (runs[0] / LOGS[0]).exists():
        raise ValueError(f"no {LOGS[0]} in {runs[0]}")
    figures = {}
    guards = []
    for log in LOGS:
        if (runs[0] / log).exists():
            text = (runs[0] / log).read_text()
            guards += [line.strip() for line in text.splitlines() if line.startswith("guard failed")]
            for name, values in read_figures(text).items():
                figures.setdefault(name, []).extend(values)
    return figures, guards


def single(figures, name):
    values = figures.get(name)
    if values is None:
        return None
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def points(figures):
    """Output amplitude and THD at each level, or None where the run left it out."""
    found = {}
    for level in LEVELS:
        vout = single(figures, f"vout_{level}_vppd")
        thd = single(figures, f"thd_{level}_dbc")
        found[level] = None if vout is None or thd is None else (vout, thd)
    return found


def result(figures):
    gain = single(figures, "gain_db")
    if gain is None:
        raise ValueError("no gain_db printed")
    return {"gain_db": gain, "code": single(figures, "code"),
            "settle": single(figures, "settle_periods"), "points": points(figures)}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def khz(tone):
    return "%g" % (tone / 1e3)


def vppd(level):
    return "%.1f" % (level / 1e3)


def tone_table(results):
    lines = ["| Tone (kHz) | Trim code | Gain at the tone (dB) | Settling (periods) |",
             "|---:|---:|---:|---:|"]
    for tone in TONES:
        run = results.get(tone)
        if run is None:
            lines.append("| %s | FAILED | FAILED | FAILED |" % khz(tone))
            continue
        code = "FAILED" if run["code"] is None else "%d" % run["code"]
        settle = "FAILED" if run["settle"] is None else "%d" % run["settle"]
        lines.append("| %s | %s | %.3f | %s |" % (khz(tone), code, run["gain_db"], settle))
    return "\n".join(lines) + "\n"


def point_table(results):
    """One line per point. results maps tone -> run, or None for a failed sim."""
    lines = ["| Tone (kHz) | Target output (Vppd) | Input (Vppd) | Output (Vppd) | THD (dBc) | Note |",
             "|---:|---:|---:|---:|---:|---|"]
    failed = False
    for tone in TONES:
        run = results.get(tone)
        for level in LEVELS:
            point = None if run is None else run["points"][level]
            if point is None:
                failed = True
                source = "FAILED" if run is None else "%.4f" % (level / 1e3 / 10 ** (run["gain_db"] / 20))
                lines.append("| %s | %s | %s | FAILED | FAILED | FAILED |" % (khz(tone), vppd(level), source))
                continue
            output, thd = point
            source = level / 1e3 / 10 ** (run["gain_db"] / 20)
            note = "above -60 dBc" if thd > LIMIT_DBC else ""
            lines.append("| %s | %s | %.4f | %.4f | %.2f | %s |" % (
                khz(tone), vppd(level), source, output, thd, note))
    return "\n".join(lines) + "\n", failed


def departures(results):
    """Where THD rises above the limit, in one or two plain sentences."""
    above = []
    worst = None
    for tone in TONES:
        run = results.get(tone)
        if run is None:
            continue
        levels = [level for level in LEVELS
                  if run["points"][level] is not None and run["points"][level][1] > LIMIT_DBC]
        if levels:
            above.append("at %s kHz at %s Vppd" % (khz(tone), ", ".join(vppd(level) for level in levels)))
        for level in LEVELS:
            point = run["points"][level]
            if point is not None and (worst is None or point[1] > worst[0]):
                worst = (point[1], level, tone)
    if worst is None:
        return "No point simulated, so the record cannot say where THD departs from -60 dBc."
    highest = "The highest THD is %.2f dBc, at %s Vppd and %s kHz, %.1f dB from the limit." % (
        worst[0], vppd(worst[1]), khz(worst[2]), abs(LIMIT_DBC - worst[0]))
    if not above:
        return ("THD never rises above -60 dBc: every point that simulated lies below it, up to "
                "1.2 Vppd at every tone. " + highest)
    return "THD rises above -60 dBc " + " and ".join(above) + ". " + highest


def attenuation_db(frequency):
    return 10 * math.log10(1 + (frequency / CUTOFF) ** 4)


def record(results, notes, command, tree, seconds, jobs):
    body, failed = point_table(results)
    count = sum(1 for tone in TONES for level in LEVELS
                if results.get(tone) is None or results[tone]["points"][level] is None)
    text = "\n".join([
        "# THD against amplitude and tone", "",
        "The filter's harmonic distortion at slow_cold is given for differential output "
        "amplitudes of 0.2 to 1.2 Vppd and tones of 5 to 100 kHz. Every point simulates the "
        "filter with its four leaf blocks extracted from their layouts, after the trim search, as "
        "the THD row "
        "of the specification does at 0.8 Vppd and 20 kHz.", "",
        "Written by `make thd-sweep`, which ran `%s` for each tone, %d runs at a time, on tree "
        "%s, in %.0f s." % (command, jobs, tree, seconds), "",
        "## 1. Method", "",
        "The deck `benches/thd_sweep.sp` reads the gain at the tone from an AC point after the "
        "trim search and sets the input amplitude to the target output amplitude divided by that "
        "gain. Each amplitude is a transient of its own from the operating point, which settles "
        "for whole periods, at least 20 us, and then records two periods at 256 points a period. "
        "THD is taken by FFT over those two periods, from the 2nd to the 9th harmonic, and the "
        "output amplitude is the fundamental that the same FFT finds. Figures far below the "
        "limit, under about -110 dBc, depend on the simulator's tolerances (reltol 1e-4) and "
        "were not checked at tighter settings.", "",
        "## 2. Results", "",
        departures(results) + (" %d of the 30 points failed to simulate and are marked FAILED, "
                               "so the statement covers only the others." % count if count else ""),
        "",
        "The runs at each tone chose the trim code and read the gain below.", "",
        tone_table(results),
        "The table gives every point, with the input amplitude that the deck applied.", "",
        body,
        "![THD against output amplitude](figures/thd_sweep.png)", "",
        "## 3. Harmonics in the stopband", "",
        "At 50 and 100 kHz the upper harmonics lie at or above the 250 kHz cutoff, in the "
        "stopband, where the filter attenuates them (by %.1f dB at the 3rd harmonic of 100 kHz "
        "and %.1f dB at the 5th of 50 kHz for a nominal Butterworth response). Distortion that "
        "arises ahead of the output is reduced there, so THD at these tones can read lower than "
        "the op-amps' own distortion." % (attenuation_db(300e3), attenuation_db(250e3)),
    ]) + "\n"
    if notes:
        text += "\n## 4. Failed runs\n\n" + "".join("- " + note + "\n" for note in notes)
    return text, failed or bool(notes)


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def draw(results, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for tone in TONES:
        run = results.get(tone) or {"points": {}}
        shown = [(level / 1e3, run["points"][level][1]) for level in LEVELS
                 if run["points"].get(level) is not None]
        if shown:
            axes.plot(*zip(*shown), "o-", markersize=3, linewidth=1.0, label="%s kHz" % khz(tone))
    axes.axhline(LIMIT_DBC, color="grey", linewidth=0.8, label="-60 dBc")
    axes.set(xlabel="output amplitude (Vppd)", ylabel="THD (dBc)", xlim=(0.1, 1.3))
    axes.set_ylim(top=max(LIMIT_DBC + 10, axes.get_ylim()[1]))
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep THD over output amplitude and tone")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, each in its own folder")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    tree = tree_name()

    def read(out):
        figures, guards = read_run(ROOT / out)
        return result(figures), guards

    runs = [("%s kHz" % khz(tone), [arguments.config, BENCH, "--corner", CORNER, "--at", "fin=%g" % tone],
             BUILD / ("%s_khz" % khz(tone))) for tone in TONES]
    values, notes = simulate_all(arguments.signoff, runs, arguments.jobs, read)
    results = dict(zip(TONES, values))

    seconds = time.monotonic() - start
    command = "%s sim %s %s --corner %s --at fin=HZ -j 1" % (
        arguments.signoff, arguments.config, BENCH, CORNER)
    text, failed = record(results, notes, command, tree_text(tree), seconds, arguments.jobs)
    (ROOT / RECORD).write_text(text)
    draw(results, "THD at %s, extracted blocks, make thd-sweep on tree %s, %.0f s" % (
        CORNER, tree, seconds), ROOT / FIGURE)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
