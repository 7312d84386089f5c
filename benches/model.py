#!/usr/bin/env python3
# ==============================================================================
# model.py                   Model bench: block fits against the transistors
# ==============================================================================
"""Run by signoff once for each corner as the command bench `model`.

The op-amp, trim capacitor and resistor decks run on the corner's netlists, their figures give the
Verilog-A model's parameters, the model's cutoff is taken at the code that the trim search of the
transistor cutoff deck picks, and both cutoffs are printed with their error and every parameter.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aafmeas import cutoff, fit, wrdata  # noqa: E402

BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "aaf.osdi"
# the op-amp deck's line after the last figure that the model takes
OPAMP_END = "* model bench: its figures end here"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
SEARCH_MISS = re.compile(r"^\s*error: measure\s+fc_search\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inline(path, seen=()):
    """A deck file's lines with every relative .include replaced by that file's lines."""
    path = path.resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.extend(inline(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, parameters=None):
    """Title, the corner's header and netlist, extra .param lines, then the deck without its title."""
    body = inline(deck)
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join(lines + body[1:]) + "\n"


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise BenchError(f"no compiled device models in {kit}")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; 'make model' compiles it")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in models + [OSDI]]
    return "\n".join(lines) + "\n"


def opamp_head(text):
    """The op-amp deck up to its marker, closed, since the model needs no loop gain or start-up."""
    head, found, _ = text.partition(OPAMP_END)
    if not found:
        raise BenchError(f"the op-amp deck has no line '{OPAMP_END}'")
    return head + ".endc\n\n.end\n"


def simulate(name, text, folder, printed=True):
    """One ngspice run in its own folder; its figures, or an error naming the log."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit())
    (run / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=run,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run / "run.log"
    if not log.is_file():
        raise BenchError(f"{name}: ngspice wrote no log ({result.stdout.strip()[-200:]})")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line) and not SEARCH_MISS.match(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, {errors[:3]}; see {log}")
    return (fit.figures(text, str(log)) if printed else {}), run


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; the bench runs under signoff")
    return value


def response(path):
    frequency, (magnitude,) = wrdata.read(path, 1)
    return frequency, magnitude, cutoff.measure(frequency, magnitude)


def gain_at(frequency, magnitude, target):
    """Gain in dB at a frequency inside the grid, interpolated in dB over log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:g} Hz lies outside the model's sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), 20 * np.log10(magnitude)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench, run by signoff at one corner")
    parser.add_argument("--every-code", action="store_true", help="also print the model's cutoff at every code")
    arguments = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    rsrc = float(environment("SIGNOFF_RSRC"))

    # block benches at the corner
    opamp, opamp_run = simulate("opamp", opamp_head(compose(BENCHES / "opamp.sp", header, netlist)), folder)
    trimcap, _ = simulate("trimcap", compose(BENCHES / "trimcap.sp", header, netlist), folder)
    network, _ = simulate("resistors", compose(BENCHES / "resistors.sp", header, netlist), folder)

    frequency, (gain,) = wrdata.read(opamp_run / "opamp_open.dat", 1)
    pole = fit.single_pole(frequency, gain)
    capacitance = fit.trim([fit.one(trimcap, f"c{code}_pf", "trimcap") * 1e-12 for code in range(8)])

    # transistor cutoff after the shared trim search
    transistors, cutoff_run = simulate("cutoff", compose(BENCHES / "cutoff.sp", header, netlist), folder)
    code = int(fit.one(transistors, "code", "cutoff"))
    if int(fit.one(opamp, "code", "opamp")) != code:
        raise BenchError("the op-amp and cutoff decks picked different codes in the same search")
    _, _, measured = response(cutoff_run / "cutoff.dat")

    # model at that code
    parameters = {
        "code": code,
        "cfixed": capacitance.cfixed, "cbit0": capacitance.cbit0,
        "cbit1": capacitance.cbit1, "cbit2": capacitance.cbit2,
        "rin": 1e3 * fit.one(network, "rin_kohm", "resistors"),
        "rdamp": 1e3 * fit.one(network, "rdamp_kohm", "resistors"),
        "rfb": 1e3 * fit.one(network, "rfb_kohm", "resistors"),
        "r2": 1e3 * fit.one(network, "r2_kohm", "resistors"),
        "rsrc": rsrc,
        "a0": pole.a0, "gbw": pole.gbw_hz,
        "vn": 1e-9 * fit.one(opamp, "vn_nv", "opamp"),
        "fk": 1e3 * fit.one(opamp, "fcorner_khz", "opamp"),
    }
    _, model_run = simulate("model", compose(BENCHES / "model.sp", header, netlist, parameters), folder,
                            printed=False)
    frequency, magnitude, modelled = response(model_run / "model.dat")
    attenuation = modelled.gain_db - gain_at(frequency, magnitude, 2e6)

    # model at every code
    every = {}
    if arguments.every_code:
        for number in range(8):
            _, code_run = simulate(f"model_code{number}",
                                   compose(BENCHES / "model.sp", header, netlist, parameters | {"code": number}),
                                   folder, printed=False)
            every[number] = response(code_run / "model.dat")[2]

    print(f"code = {code}")
    print(f"a0_db = {20 * np.log10(pole.a0):.3f}")
    print(f"gbw_mhz = {pole.gbw_hz / 1e6:.4f}")
    print(f"vn_nv = {parameters['vn'] * 1e9:.3f}")
    print(f"fk_khz = {parameters['fk'] / 1e3:.3f}")
    print(f"cfixed_pf = {capacitance.cfixed * 1e12:.4f}")
    print(f"cbit0_pf = {capacitance.cbit0 * 1e12:.4f}")
    print(f"cbit1_pf = {capacitance.cbit1 * 1e12:.4f}")
    print(f"cbit2_pf = {capacitance.cbit2 * 1e12:.4f}")
    print(f"trim_fit_error_pct = {capacitance.worst_error_pct:.4f}")
    for name in ("rin", "rdamp", "rfb", "r2"):
        print(f"{name}_kohm = {parameters[name] / 1e3:.4f}")
    print(f"fc_transistor_khz = {measured.fc_hz / 1e3:.3f}")
    print(f"fc_khz = {modelled.fc_hz / 1e3:.3f}")
    print(f"fc_error_pct = {100 * (modelled.fc_hz - measured.fc_hz) / measured.fc_hz:.3f}")
    print(f"atten_2mhz_db = {attenuation:.2f}")
    for number, found in every.items():
        print(f"fc_code{number}_khz = {found.fc_hz / 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, wrdata.DataError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
