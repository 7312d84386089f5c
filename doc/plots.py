#!/usr/bin/env python3
# ==============================================================================
# plots.py                   Datasheet curves from a sign-off run
# ==============================================================================
"""Draws the datasheet curves from the data files that `signoff run` left in build/signoff/aaf.

    python3 doc/plots.py [RUN_SPEC_FOLDER] [RUN_NAME]

RUN_SPEC_FOLDER defaults to build/signoff/aaf/spec; RUN_NAME goes into each title, so that a
figure names the run that made it. Every leaf block in the filter benches is the extracted one.
The fourth-order curve comes from the aaf4 folder beside it, build/signoff/aaf4/spec.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aafmeas import spectrum, wrdata  # noqa: E402
from benches.model import spiceinit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "aaf" / "spec"
NAME = sys.argv[2] if len(sys.argv) > 2 else "local run"
OUT = ROOT / "doc" / "figures"
CORNERS = ["typ", "slow_cold", "fast_hot", "fast_cold"]


def response():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, (magnitude,) = wrdata.read(RUN / "cutoff" / corner / "cutoff.dat", 1)
        axes.semilogx(frequency, 20 * np.log10(magnitude), label=corner)
    axes.axvline(250e3, color="grey", linewidth=0.6)
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-60, 3), xlim=(1e3, 1e7),
             title=f"Response after trim, extracted blocks, {NAME}")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "response.png", dpi=110)


def distortion():
    time, (output,) = wrdata.read(RUN / "thd" / "slow_cold" / "thd.dat", 1)
    samples, periods = spectrum.whole_periods(time, output, 20e3)
    levels = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / samples.size
    frequency = np.arange(levels.size) * 20e3 / periods
    figure, axes = plt.subplots(figsize=(6, 3.6))
    top = levels.max()
    decibels = 20 * np.log10(np.maximum(levels[1:], top * 1e-9) / top)
    axes.vlines(frequency[1:], -160, decibels, linewidth=1.2)
    axes.plot(frequency[1:], decibels, "o", markersize=3)
    axes.set(xlabel="frequency (Hz)", ylabel="level (dBc)", xlim=(0, 220e3), ylim=(-160, 5))
    axes.set_title(f"0.8 Vppd 20 kHz output, slow_cold, extracted blocks, {NAME}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "thd_spectrum.png", dpi=110)


def two_tone():
    time, (source, output) = wrdata.read(RUN / "function" / "typ" / "function.dat", 2)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(1e6 * time, 1e3 * source, linewidth=0.6, label="source")
    axes.plot(1e6 * time, 1e3 * output, linewidth=1.0, label="output")
    axes.set(xlabel="time (us)", ylabel="differential (mV)")
    axes.set_title(f"20 kHz and 1 MHz two-tone at typ, extracted blocks, {NAME}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "two_tone.png", dpi=110)


def codes():
    """The model at every code, from the typ parameters that the run's model bench fitted."""
    deck = (RUN / "model" / "typ" / "model" / "run.sp").read_text()
    if not re.search(r"^\.param code=\d+$", deck, re.MULTILINE):
        raise SystemExit("the model deck of the run has no .param code line")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(spiceinit())
        for code in range(8):
            (Path(folder) / "run.sp").write_text(re.sub(r"^\.param code=\d+$", f".param code={code}", deck,
                                                        flags=re.MULTILINE))
            subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, check=True,
                           stdout=subprocess.DEVNULL)
            frequency, (magnitude,) = wrdata.read(Path(folder) / "model.dat", 1)
            axes.semilogx(frequency, 20 * np.log10(magnitude), linewidth=0.9, label=f"code {code}")
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-12, 2), xlim=(3e4, 2e6))
    axes.set_title(f"Response at every code, typ, model fitted in {NAME}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "response_codes.png", dpi=110)


def orders():
    """aaf4 after trim at every corner against aaf at typ, and the gap to a fourth-order Butterworth."""
    fourth = RUN.parent.parent / "aaf4" / "spec"
    figure, (axes, lower) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    frequency, (magnitude,) = wrdata.read(RUN / "cutoff" / "typ" / "cutoff.dat", 1)
    axes.semilogx(frequency, 20 * np.log10(magnitude), color="grey", linestyle="--", label="aaf, typ")
    for corner in CORNERS:
        frequency, (magnitude,) = wrdata.read(fourth / "cutoff" / corner / "cutoff.dat", 1)
        decibels = 20 * np.log10(magnitude / magnitude[0])
        axes.semilogx(frequency, decibels, label=f"aaf4, {corner}")
        fc = np.exp(np.interp(-3.0103, decibels[::-1], np.log(frequency)[::-1]))
        ideal = -10 * np.log10(1 + (frequency / fc) ** 8)
        band = frequency <= 2.2 * fc
        lower.semilogx(frequency[band], decibels[band] - ideal[band], label=corner)
    axes.axvline(250e3, color="grey", linewidth=0.6)
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.set(ylabel="gain (dB)", ylim=(-90, 3), xlim=(1e3, 1e7),
             title=f"aaf4 and aaf after trim, extracted blocks, {NAME}")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    for limit in (-0.3, 0.3):
        lower.axhline(limit, color="grey", linewidth=0.6)
    lower.set(xlabel="frequency (Hz)", ylabel="aaf4 less Butterworth (dB)", ylim=(-0.5, 0.5))
    lower.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "response_aaf4.png", dpi=110)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    response()
    distortion()
    two_tone()
    codes()
    orders()
