#!/usr/bin/env python3
# ==============================================================================
# model_records.py           Stopband, noise and offset records of the model
# ==============================================================================

import argparse
import concurrent.futures
import csv
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the project's root for aafmeas, and benches/ for the model bench's helpers
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from aafmeas import cutoff, fit, noise, stats, wrdata  # noqa: E402
from model import gain_at, inline  # noqa: E402
from model import simulate as run_deck  # noqa: E402
from survey import ROOT, complaint, read_config, simulate, tree_name, tree_text  # noqa: E402

CONFIG = "signoff/aaf.toml"
CORNER = "typ"
BENCHES = ROOT / "benches"
BUILD = Path("build") / "records"
DOC = ROOT / "doc"
FIGURES = DOC / "figures"

STOPBAND_HZ = [1e6, 2e6, 5e6, 10e6, 20e6]
SPOT_HZ = [1e3, 10e3, 100e3, 250e3, 1e6, 2e6, 5e6, 10e6]

# model noise sources, named after the instance nfilt of benches/model.sp
MODEL_GROUPS = [("op1", ("nfilt_op1",)), ("op2", ("nfilt_op2",)), ("res", ("nfilt_r",))]
MODEL_DEVICE = "onoise_total_nfilt"

SAMPLES = 30
OFFSET_COUNT = 1000
OFFSET_SEED = 1

FITTED = ("code", "cfixed", "cbit0", "cbit1", "cbit2", "rin", "rdamp", "rfb", "r2", "rsrc",
          "a0", "gbw", "vn", "fk")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
MODEL_CARD = re.compile(r"^\.model\s+filt\s+aaf\b(.*)$", re.IGNORECASE)
INSTANCE = re.compile(r"^nfilt\s+inp\s+inn\s+outp\s+outn\s+filt\s*$", re.IGNORECASE)


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Sim:
    bench: str
    arguments: list
    out: Path
    jobs: int
    seconds: float

    @property
    def command(self):
        return "signoff sim " + " ".join(self.arguments)

    @property
    def folder(self):
        """The bench's own run folder at the corner, or the folder of its samples."""
        spec = ROOT / self.out / "spec" / self.bench
        return spec if "--samples" in self.arguments else spec / CORNER


def run_stage(signoff, stage, folder):
    """The signoff sims of one stage side by side, each (bench, samples, jobs)."""

    def one(entry):
        bench, samples, jobs = entry
        arguments = [CONFIG, bench, "--corner", CORNER] + (["--samples", str(samples)] if samples else [])
        start = time.monotonic()
        result = simulate(signoff, arguments, folder / bench, jobs)
        if result.returncode != 0:
            raise RecordError(f"signoff sim {' '.join(arguments)} exited {result.returncode}: "
                              f"{complaint(result)}")
        return Sim(bench, arguments, folder / bench, jobs, time.monotonic() - start)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(stage)) as pool:
        return {sim.bench: sim for sim in pool.map(one, stage)}


def run_table(sims, decks):
    lines = ["| Step | Command | Folder | Cores (-j) | Time (s) |", "|---|---|---|---:|---:|"]
    for sim in sims:
        lines.append(f"| signoff | `{sim.command}` | {sim.out} | {sim.jobs} | {sim.seconds:.0f} |")
    for deck, folder, seconds in decks:
        lines.append(f"| ngspice | {deck} on the fitted model | {folder} | 1 | {seconds:.1f} |")
    return "\n".join(lines) + "\n"


def printed(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    return fit.figures(path.read_text(errors="replace"), str(path))


def row_values(out, row):
    """The figures that signoff gave a row, with their place, from a sim's values.csv.

    A 3sigma row has two, the mean less and plus 3 sigma.
    """
    path = ROOT / out / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    with path.open(newline="") as handle:
        lines = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if not lines:
        raise RecordError(f"{path}: no line for row {row}")
    try:
        values = sorted(float(line["value"]) for line in lines)
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"{path}: row {row} has no numeric value") from None
    if len({line["where"] for line in lines}) != 1:
        raise RecordError(f"{path}: row {row} is given at more than one place")
    return values, lines[0]["where"]


def check_row(values, expected, row):
    """A row's figures against the same figures from the samples' logs."""
    if len(values) != len(expected) or not np.allclose(values, expected, rtol=1e-4, atol=1e-9):
        raise RecordError(f"row {row} gives {values}, the samples give {list(expected)}")


# ------------------------------------------------------------------------------
# Model netlist
# ------------------------------------------------------------------------------

def fitted_netlist(path):
    """The lines of a model bench deck between its title and .control, and its fitted parameters."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such deck; the model bench writes it")
    lines = path.read_text().splitlines()
    stops = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not stops:
        raise RecordError(f"{path}: no .control line")
    body = lines[1:stops[0]]

    parameters = {}
    for line in body:
        if not line.lower().startswith(".param"):
            continue
        match = PARAMETER.match(line.strip())
        try:
            parameters[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise RecordError(f"{path}: unreadable parameter line {line.strip()!r}") from None
    missing = [name for name in FITTED if name not in parameters]
    if missing:
        raise RecordError(f"{path}: no fitted {', '.join(missing)}")
    return body, parameters


def compose(deck, netlist):
    """The deck's title, the netlist, then the rest of the deck."""
    lines = inline(deck)
    return "\n".join(lines[:1] + netlist + lines[1:]) + "\n"


def sampled_netlist(netlist, offsets):
    """The netlist with its instance nfilt replaced by one instance and card for each (vos1, vos2)."""
    card, kept, instances, continuing = None, [], 0, False
    for line in netlist:
        stripped = line.strip()
        match = MODEL_CARD.match(stripped)
        if match:
            if card is not None:
                raise RecordError("the netlist holds two model cards for filt")
            card, continuing = [match.group(1).strip()], True
        elif continuing and stripped.startswith("+"):
            card.append(stripped[1:].strip())
        else:
            continuing = False
            if INSTANCE.match(stripped):
                instances += 1
            else:
                kept.append(line)
    if card is None or instances != 1:
        raise RecordError("the netlist needs exactly one card for filt and one instance nfilt")

    settings = " ".join(part for part in card if part)
    for number, (first, second) in enumerate(offsets, 1):
        kept.append(f".model filt{number} aaf {settings} vos1={first:.9e} vos2={second:.9e}")
        kept.append(f"nfilt{number} inp inn outp{number} outn{number} filt{number}")
    return kept


def sample_outputs(path, count):
    """Differential output of each sample from the operating point raw file, in V."""
    values = dict(noise.read_ascii_raw(path))
    outputs = []
    for number in range(1, count + 1):
        if f"outp{number}" not in values or f"outn{number}" not in values:
            raise RecordError(f"{path}: no output of sample {number}")
        outputs.append(values[f"outp{number}"] - values[f"outn{number}"])
    return np.array(outputs)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def level_db(frequency, magnitude, target):
    """dB of a curve at a frequency, or None past either end of its grid."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        return None
    return gain_at(frequency, magnitude, float(np.clip(target, frequency[0], frequency[-1])))


def attenuation(frequency, magnitude, targets):
    """dB below the lowest-frequency gain at each target, None past the end of the sweep."""
    reference = cutoff.measure(frequency, magnitude).gain_db
    levels = [level_db(frequency, magnitude, target) for target in targets]
    return [None if level is None else float(reference - level) for level in levels]


def difference_db(model_frequency, model_density, frequency, density):
    """Model less transistors in dB at the transistor frequencies that the model also covers."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    inside = (frequency >= model_frequency[0]) & (frequency <= model_frequency[-1])
    if np.count_nonzero(inside) < 2:
        raise RecordError("the model and transistor spectra share fewer than 2 points")
    if np.any(density[inside] <= 0):
        raise RecordError("the transistor density must be positive")
    model = np.array([gain_at(model_frequency, model_density, value) for value in frequency[inside]])
    return frequency[inside], model - 20 * np.log10(density[inside])


def draw(count, sigma, seed):
    """count (vos1, vos2) pairs, each offset normal with the given sigma."""
    if not np.isfinite(sigma) or sigma <= 0:
        raise RecordError(f"the op-amp offset sigma must be positive, not {sigma}")
    return np.random.default_rng(seed).normal(0.0, sigma, size=(count, 2))


@dataclass
class OffsetFit:
    spread: stats.Spread
    gain1: float
    gain2: float


def offset_fit(offsets, outputs):
    """Spread of the outputs and their least-squares gains from vos1 and vos2."""
    offsets = np.asarray(offsets, float)
    outputs = np.asarray(outputs, float)
    if offsets.ndim != 2 or offsets.shape[1] != 2 or offsets.shape[0] != outputs.size:
        raise RecordError("need one (vos1, vos2) pair for each output")
    spread = stats.spread(outputs)
    design = np.column_stack([offsets, np.ones(outputs.size)])
    (gain1, gain2, _), *_ = np.linalg.lstsq(design, outputs, rcond=None)
    return OffsetFit(spread=spread, gain1=float(gain1), gain2=float(gain2))


def number(value, digits=2):
    return "not simulated" if value is None else f"{value:.{digits}f}"


def pyplot():
    # imported here, so that the tests run without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


# ------------------------------------------------------------------------------
# Stopband and noise
# ------------------------------------------------------------------------------

def plot_stopband(model, transistors, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (frequency, magnitude), label in ((model, "Verilog-A model"), (transistors, "extracted blocks")):
        axes.semilogx(frequency, 20 * np.log10(magnitude), label=label)
    axes.axvline(250e3, color="grey", linewidth=0.6)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", xlim=(1e3, 2e7), ylim=(-100, 5))
    axes.set_title(f"Response at typ, Verilog-A model and extracted blocks\nrun {run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(FIGURES / "model_stopband.png", dpi=110)
    plt.close(figure)


def plot_noise(model, transistors, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (frequency, density), label in ((model, "Verilog-A model"), (transistors, "extracted blocks")):
        axes.loglog(frequency, 1e9 * density, label=label)
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)", xlim=(1e3, 1e7))
    axes.yaxis.set_major_formatter(plt.ScalarFormatter())
    axes.yaxis.set_minor_formatter(plt.NullFormatter())
    axes.set_yticks([10, 20, 50, 100, 200, 500])
    axes.set_title(f"Differential output noise at typ, Verilog-A model and extracted blocks\nrun {run}",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(FIGURES / "model_noise.png", dpi=110)
    plt.close(figure)


def parameter_table(figures, parameters):
    rows = [
        ("Trim code of the transistor search", f"{parameters['code']:.0f}", ""),
        ("Op-amp DC gain a0", f"{fit.one(figures, 'a0_db'):.2f}", "dB"),
        ("Op-amp gain-bandwidth gbw", f"{fit.one(figures, 'gbw_mhz'):.2f}", "MHz"),
        ("Op-amp white input noise vn", f"{fit.one(figures, 'vn_nv'):.2f}", "nV/rtHz"),
        ("Op-amp 1/f corner fk", f"{fit.one(figures, 'fk_khz'):.2f}", "kHz"),
        ("Fixed capacitance cfixed", f"{fit.one(figures, 'cfixed_pf'):.4f}", "pF"),
        ("Bit weights cbit0, cbit1, cbit2", "%.4f, %.4f, %.4f" % tuple(
            fit.one(figures, f"cbit{bit}_pf") for bit in range(3)), "pF"),
        ("Resistors rin, rdamp, rfb, r2", "%.2f, %.2f, %.2f, %.2f" % tuple(
            fit.one(figures, f"{name}_kohm") for name in ("rin", "rdamp", "rfb", "r2")), "kohm"),
        ("Source resistance rsrc", f"{parameters['rsrc'] / 1e3:.2f}", "kohm"),
        ("Model cutoff", f"{fit.one(figures, 'fc_khz'):.2f}", "kHz"),
        ("Transistor cutoff, extracted blocks", f"{fit.one(figures, 'fc_transistor_khz'):.2f}", "kHz"),
    ]
    lines = ["| Parameter | Value | Unit |", "|---|---:|---|"]
    lines += [f"| {name} | {value} | {unit} |" for name, value, unit in rows]
    return "\n".join(lines) + "\n"


def slope(attenuation_db, low, high):
    """Fall of a response in dB a decade between two frequencies of a table."""
    return (attenuation_db[high] - attenuation_db[low]) / np.log10(high / low)


def stopband_text(model_stop, transistor_stop):
    """What the stopband table shows, from the attenuation at 2, 5 and 10 MHz."""
    near = model_stop[2e6] - transistor_stop[2e6]
    far = [model_stop[target] - transistor_stop[target] for target in (5e6, 10e6)]
    text = f"The model and the transistors differ by {near:+.2f} dB at 2 MHz. "
    model_fall, transistor_fall = slope(model_stop, 5e6, 10e6), slope(transistor_stop, 5e6, 10e6)
    if min(far) <= 0 or transistor_fall >= 40:
        return text + (f"Above that the model's attenuation differs by {far[0]:+.1f} dB at 5 MHz and "
                       f"{far[1]:+.1f} dB at 10 MHz.")
    return text + (
        f"Above that the model attenuates more, by {far[0]:.1f} dB at 5 MHz and {far[1]:.1f} dB at "
        f"10 MHz. Between 5 and 10 MHz the transistor response falls by {transistor_fall:.0f} dB a "
        f"decade, less than the 40 dB of a second-order response, which points to a path around "
        "the op-amps. Their output impedance rises with frequency, so part of the input reaches the "
        "outputs through the integrating capacitors. The model's op-amps drive their outputs as "
        f"ideal sources, and their single pole makes the model fall by {model_fall:.0f} dB a decade "
        "there. Stopband figures from the model above 2 MHz are therefore optimistic.")


def noise_text(band, difference, corner_hz):
    """Where the model's noise density leaves the transistors' over the band both cover."""
    above = band >= 10e3
    if not np.any(above):
        raise RecordError("the transistor spectrum has no point above 10 kHz")
    largest = int(np.argmax(np.abs(difference)))
    side = "below" if band[largest] < corner_hz else "above"
    return (f"From 10 kHz to {band[-1] / 1e6:g} MHz the two spectra agree within "
            f"{np.max(np.abs(difference[above])):.2f} dB. The largest difference is "
            f"{difference[largest]:+.2f} dB at {band[largest] / 1e3:.3g} kHz, {side} the fitted 1/f "
            f"corner of {corner_hz / 1e3:.1f} kHz.")


def spectra(signoff, start, tree):
    folder = BUILD / "model_spectra"
    sims = run_stage(signoff, [("model", 0, 1), ("noise", 0, 1)], folder)
    model_run, noise_run = sims["model"].folder, sims["noise"].folder
    run = f"model-spectra-{tree}"

    # fitted model and responses
    figures = printed(model_run / "command.log")
    netlist, parameters = fitted_netlist(model_run / "model" / "run.sp")
    frequency, (magnitude,) = wrdata.read(model_run / "model" / "model.dat", 1)
    model_response = (frequency, magnitude)
    frequency, (magnitude,) = wrdata.read(model_run / "cutoff" / "cutoff.dat", 1)
    transistor_response = (frequency, magnitude)
    model_stop = dict(zip(STOPBAND_HZ, attenuation(*model_response, STOPBAND_HZ)))
    transistor_stop = dict(zip(STOPBAND_HZ, attenuation(*transistor_response, STOPBAND_HZ)))
    bench_stop = fit.one(figures, "atten_2mhz_db", "model bench")
    if abs(model_stop[2e6] - bench_stop) > 0.01:
        raise RecordError(f"the model's attenuation at 2 MHz reads {model_stop[2e6]:.2f} dB here and "
                          f"{bench_stop:.2f} dB in the model bench")
    if None in (transistor_stop[2e6], transistor_stop[5e6], transistor_stop[10e6]):
        raise RecordError("the transistor cutoff sweep ends below 10 MHz")

    # model noise
    deck_start = time.monotonic()
    noise_figures, deck_run = run_deck("noise", compose(BENCHES / "model_noise.sp", netlist),
                                       ROOT / folder / "ngspice")
    deck_seconds = time.monotonic() - deck_start
    model_total, model_shares = noise.shares(noise.read_ascii_raw(deck_run / "noise.raw"),
                                             MODEL_GROUPS, [MODEL_DEVICE])
    if abs(1e6 * model_total - fit.one(noise_figures, "vn_uv", "model noise")) > 0.01:
        raise RecordError("the model's integrated noise differs between its log and its raw file")
    if model_shares["other"] > 0:
        raise RecordError(f"model noise source outside the groups: {model_shares['other']:.3g} V")
    model_frequency, (model_density,) = wrdata.read(deck_run / "noise_spectrum.dat", 1)

    # transistor noise
    transistor_figures = printed(noise_run / "run.log")
    transistor_figures.update(printed(noise_run / "post.log"))
    transistor_frequency, (transistor_density,) = wrdata.read(noise_run / "noise_spectrum.dat", 1)
    band, difference = difference_db(model_frequency, model_density, transistor_frequency,
                                     transistor_density)

    FIGURES.mkdir(parents=True, exist_ok=True)
    plot_stopband(model_response, transistor_response, run)
    plot_noise((model_frequency, model_density), (transistor_frequency, transistor_density), run)

    # tables
    stop_rows = ["| Frequency (MHz) | Model (dB) | Extracted blocks (dB) | Model less extracted (dB) |",
                 "|---:|---:|---:|---:|"]
    for target in STOPBAND_HZ:
        first, second = model_stop[target], transistor_stop[target]
        gap = None if second is None else first - second
        stop_rows.append(f"| {target / 1e6:g} | {first:.2f} | {number(second)} | {number(gap)} |")

    spot_rows = ["| Frequency (kHz) | Model (nV/rtHz) | Extracted blocks (nV/rtHz) | "
                 "Model less extracted (dB) |", "|---:|---:|---:|---:|"]
    for target in SPOT_HZ:
        first = level_db(model_frequency, model_density, target)
        second = level_db(transistor_frequency, transistor_density, target)
        nano = [None if level is None else 1e9 * 10 ** (level / 20) for level in (first, second)]
        gap = None if second is None else first - second
        spot_rows.append(f"| {target / 1e3:g} | {number(nano[0], 1)} | {number(nano[1], 1)} | "
                         f"{number(gap)} |")

    share_rows = ["| Source | Model (uVrms) | Extracted blocks (uVrms) |", "|---|---:|---:|"]
    for label, group, figure in (("Resistors, including the source", "res", "vn_res_uv"),
                                 ("Op-amp 1", "op1", "vn_op1_uv"), ("Op-amp 2", "op2", "vn_op2_uv"),
                                 ("Bias block and trim switches", None, "vn_other_uv")):
        first = "not modelled" if group is None else f"{1e6 * model_shares[group]:.1f}"
        share_rows.append(f"| {label} | {first} | {fit.one(transistor_figures, figure):.1f} |")
    share_rows.append(f"| Total | {1e6 * model_total:.1f} | "
                      f"{fit.one(transistor_figures, 'vn_uv'):.1f} |")

    decks = [("benches/model_noise.sp", folder / "ngspice" / "noise", deck_seconds)]
    text = "\n".join([
        "# Verilog-A model: stopband and noise at typ", "",
        "The Verilog-A model (`model/aaf.va`) describes the filter by its two differential state "
        "equations, with single-pole op-amps, white and 1/f op-amp input noise, thermal noise in the "
        "resistors, and the source resistance as a parameter. Its parameters were fitted at typ by "
        "the model bench from the op-amp, trim-capacitor and resistor decks, with the extracted "
        "op-amp, and the model runs at the code that the trim search of the transistor filter picks.",
        "",
        f"This record is run `{run}`: `make model-spectra` on tree {tree_text(tree)}, in "
        f"{time.monotonic() - start:.0f} s. The two signoff sims ran side by side, and the model's "
        "noise deck ran after them.", "",
        run_table(sims.values(), decks),
        "## 1. Fitted parameters", "",
        "The model bench printed the following parameters at typ. The same op-amp values drive "
        "both op-amps of the model.", "",
        parameter_table(figures, parameters),
        "## 2. Stopband", "",
        "Attenuation is read against the gain at 1 kHz, interpolated in dB over log frequency on "
        "sweeps of 40 points a decade. The model column is the model bench's own sweep to 20 MHz, "
        "and the extracted column is the transistor cutoff deck of the same model bench run "
        "(the blocks that signoff/aaf.toml extracts), whose sweep ends at 10 MHz.", "",
        "\n".join(stop_rows), "",
        f"The model's figure at 2 MHz is also the stopband row's figure in the same run "
        f"({bench_stop:.2f} dB). " + stopband_text(model_stop, transistor_stop), "",
        f"![Response of the model and the transistor filter at typ, run {run}]"
        "(figures/model_stopband.png)", "",
        "## 3. Output noise", "",
        "Both spectra are differential output noise densities from ngspice `.noise` at typ with the "
        "1 kohm source. The model's spectrum comes from `benches/model_noise.sp` at the fitted "
        "parameters and the transistor spectrum from the noise bench (`benches/noise.sp`, extracted "
        "op-amp), whose sweep ends at 1 MHz. The spot densities follow.", "",
        "\n".join(spot_rows), "",
        "The integrated noise from 1 kHz to 1 MHz splits by source as follows. The shares add in "
        "power to the total.", "",
        "\n".join(share_rows), "",
        noise_text(band, difference, 1e3 * fit.one(figures, "fk_khz")) + " Note that the model's "
        "op-amp noise has only a white and a 1/f term, fitted to the op-amp deck, and its resistors "
        "have only thermal noise. The model also has no bias block or trim switches. Above 1 MHz "
        f"the model's density levels off near the white input noise of op-amp 2 "
        f"({fit.one(figures, 'vn_nv'):.1f} nV/rtHz), whose noise gain approaches one there, and no "
        "transistor spectrum was simulated in that range.", "",
        f"![Output noise of the model and the transistor filter at typ, run {run}]"
        "(figures/model_noise.png)", "",
    ])
    (DOC / "model_spectra.md").write_text(text)
    return text


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def plot_offset(outputs_mv, transistors_mv, expected_mv, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(outputs_mv, bins=40, density=True, alpha=0.6,
              label=f"Verilog-A model, {outputs_mv.size} draws")
    axes.hist(transistors_mv, bins=10, density=True, histtype="step", linewidth=1.2,
              label=f"extracted blocks, {transistors_mv.size} samples")
    grid = np.linspace(-4 * expected_mv, 4 * expected_mv, 400)
    axes.plot(grid, np.exp(-0.5 * (grid / expected_mv) ** 2) / (expected_mv * np.sqrt(2 * np.pi)),
              color="black", linewidth=0.8, label="analytic, sqrt(10) op-amp sigma")
    axes.set(xlabel="differential output offset (mV)", ylabel="density (1/mV)")
    axes.set_title(f"Untrimmed output offset at typ, Verilog-A model and extracted blocks\nrun {run}",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "model_offset.png", dpi=110)
    plt.close(figure)


def row_limits(name):
    """The limits of a row of the sign-off configuration, as text."""
    rows = [row for row in read_config(CONFIG).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise RecordError(f"{CONFIG}: no row {name} with both limits")
    return f"{rows[0]['min']:g} to {rows[0]['max']:g} {rows[0].get('unit', '')}".strip()


def offset(signoff, start, tree):
    folder = BUILD / "model_offset"
    first = run_stage(signoff, [("model", 0, 1), ("opamp_offset", SAMPLES, 1)], folder)
    sims = {**first, **run_stage(signoff, [("offset", SAMPLES, 2)], folder)}
    run = f"model-offset-{tree}"

    # op-amp offset sigma
    opamp = stats.corner_spreads(sims["opamp_offset"].folder, "vos_mv")
    filter_spread = stats.corner_spreads(sims["offset"].folder, "vos_mv")
    for found in (opamp, filter_spread):
        if list(found) != [CORNER] or found[CORNER].count != SAMPLES:
            raise RecordError(f"expected {SAMPLES} samples at {CORNER}, found "
                              f"{ {corner: spread.count for corner, spread in found.items()} }")
    opamp, filter_spread = opamp[CORNER], filter_spread[CORNER]
    (sigma_row,), sigma_where = row_values(sims["opamp_offset"].out, "opamp_offset_sigma")
    check_row([sigma_row], [opamp.sigma], "opamp_offset_sigma")
    offset_rows, offset_where = row_values(sims["offset"].out, "offset")
    check_row(offset_rows, [filter_spread.low, filter_spread.high], "offset")
    transistors_mv = np.array([stats.printed_figure(log.read_text(errors="replace"), "vos_mv")
                               for log in sorted(sims["offset"].folder.glob("*_sample_*/run.log"))])

    # model samples
    netlist, parameters = fitted_netlist(sims["model"].folder / "model" / "run.sp")
    offsets = draw(OFFSET_COUNT, 1e-3 * opamp.sigma, OFFSET_SEED)
    deck_start = time.monotonic()
    _, deck_run = run_deck("offset", compose(BENCHES / "model_offset.sp", sampled_netlist(netlist, offsets)),
                           ROOT / folder / "ngspice", printed=False)
    deck_seconds = time.monotonic() - deck_start
    outputs_mv = 1e3 * sample_outputs(deck_run / "offset.raw", OFFSET_COUNT)
    model = offset_fit(1e3 * offsets, outputs_mv)
    expected = np.sqrt(10) * opamp.sigma

    FIGURES.mkdir(parents=True, exist_ok=True)
    plot_offset(outputs_mv, transistors_mv, expected, run)

    spread_rows = ["| Source | Samples | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |",
                   "|---|---:|---:|---:|---:|---:|"]
    for label, spread in ((f"Verilog-A model, seed {OFFSET_SEED}", model.spread),
                          ("Extracted blocks, offset bench", filter_spread)):
        spread_rows.append(f"| {label} | {spread.count} | {spread.mean:.3f} | {spread.sigma:.3f} | "
                           f"{spread.low:.3f} | {spread.high:.3f} |")
    spread_rows.append(f"| Analytic, sqrt(10) sigma | | 0 | {expected:.3f} | {-3 * expected:.3f} | "
                       f"{3 * expected:.3f} |")

    drawn = stats.spread(1e3 * offsets.ravel())
    error = 1 / np.sqrt(2 * (filter_spread.count - 1))
    decks = [("benches/model_offset.sp", folder / "ngspice" / "offset", deck_seconds)]
    text = "\n".join([
        "# Verilog-A model: output offset at typ", "",
        "At DC the integrating capacitors carry no current, so the output offset of the filter is "
        "set by the op-amp input offsets and the resistor network. With equal resistors the output "
        "is 3 vos1 and vos2 to first order, each with the sign that its op-amp's polarity gives, so "
        "for equal and independent op-amp sigmas the output sigma is sqrt(9 + 1) = 3.16 times the "
        "op-amp sigma. This record compares that figure with the Verilog-A model (`model/aaf.va`) "
        "and the transistor filter at typ.", "",
        f"This record is run `{run}`: `make model-offset` on tree {tree_text(tree)}, in "
        f"{time.monotonic() - start:.0f} s. The model and op-amp offset sims ran side by side, then "
        "the filter's offset samples with -j 2, then the model deck.", "",
        run_table(sims.values(), decks),
        "## 1. Op-amp offset", "",
        f"The op-amp offset testbench (`benches/opamp_offset.sp`, extracted blocks) gave an input "
        f"offset sigma of {opamp.sigma:.4f} mV and a mean of {opamp.mean:.4f} mV over {opamp.count} "
        f"fixed-seed mismatch samples at typ (stretch row opamp_offset_sigma, {sigma_row:.4f} mV, "
        f"{sigma_where}). The figure is the output offset of op-amp 1 in its resistor network over "
        "the noise gain of 3, so it includes the first integrator's resistor mismatch referred to "
        "the op-amp input. The model applies the same sigma to both op-amps.", "",
        "## 2. Model samples", "",
        f"vos1 and vos2 were drawn independently from a normal distribution with zero mean and the "
        f"sigma above, {OFFSET_COUNT} pairs from numpy's `default_rng({OFFSET_SEED})`. The drawn "
        f"values have a sigma of {drawn.sigma:.4f} mV. Each pair has its own model card and "
        f"instance in one netlist, which one ngspice operating point solves, at the fitted typ "
        f"parameters of the model run above (a0 {20 * np.log10(parameters['a0']):.2f} dB, rin "
        f"{parameters['rin'] / 1e3:.2f} kohm, rsrc {parameters['rsrc'] / 1e3:.2f} kohm, rdamp "
        f"{parameters['rdamp'] / 1e3:.2f} kohm, rfb {parameters['rfb'] / 1e3:.2f} kohm). A "
        f"least-squares fit of the outputs gives a gain of {model.gain1:.3f} from vos1 and "
        f"{model.gain2:.3f} from vos2.", "",
        "## 3. Output offset", "",
        "The output offset of the model is given below beside the filter's offset bench "
        "(`benches/offset.sp`, extracted blocks, untrimmed) and the analytic figure. The bench "
        f"feeds the binding row offset, whose mean -/+ 3 sigma must lie within {row_limits('offset')} "
        f"(row figures {offset_rows[0]:.3f} and {offset_rows[1]:.3f} mV, {offset_where}).", "",
        "\n".join(spread_rows), "",
        f"The model's sigma differs from the analytic figure by "
        f"{100 * (model.spread.sigma / expected - 1):+.1f} % and the transistor filter's by "
        f"{100 * (filter_spread.sigma / expected - 1):+.1f} %. A sigma from {filter_spread.count} "
        f"samples has a relative standard error of about {100 * error:.0f} %, so the transistor "
        f"figure lies {abs(filter_spread.sigma / expected - 1) / error:.1f} standard errors from the "
        "analytic one. The transistor samples carry every "
        "mismatch of the filter at once, each with its own gain to the output, while the model "
        "lumps it into two input offsets of one sigma. The model's draws have zero mean, so it has "
        f"no systematic offset, while the transistor filter's mean is {filter_spread.mean:.3f} mV.",
        "",
        f"![Output offset of the model and the transistor filter at typ, run {run}]"
        "(figures/model_offset.png)", "",
    ])
    (DOC / "model_offset.md").write_text(text)
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

RECORDS = {"spectra": spectra, "offset": offset}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a record of the Verilog-A model in doc/")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        text = RECORDS[arguments.record](arguments.signoff, start, tree_name())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model record {arguments.record} failed: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
