#!/usr/bin/env python3
# ==============================================================================
# model.py                   Model bench: block fits against the transistors
# ==============================================================================
"""Run by signoff once for each corner as the command bench `model`.

The op-amp, trim capacitor and resistor decks run on the corner's netlists, their figures give the
Verilog-A model's parameters, the model's cutoff is taken at the code that the trim search of the
transistor cutoff deck picks, and both cutoffs are printed with their error and every parameter.
The filter's order comes from the configuration's [spice] include, which the corner's header
carries, and picks the model, its deck and the resistor deck.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
from aafmeas import cutoff, fit, wrdata  # noqa: E402
import ladder  # noqa: E402

BENCHES = ROOT / "benches"
MODELS = ROOT / "build" / "model"
# the op-amp deck's line after the last figure that the model takes
OPAMP_END = "* model bench: its figures end here"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
ORDER = re.compile(r"^\s*\.param\s+order\s*=\s*(\d+)\s*$", re.IGNORECASE)
OPAMP_CARD = re.compile(r"^\s*xop(\d+)\s.*\s(\w+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
SEARCH_MISS = re.compile(r"^\s*error: measure\s+fc_search\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Filters
# ------------------------------------------------------------------------------
# The resistor deck prints NAME_kohm for each branch, the input one on chip
# only, and the model deck takes each as the .param NAME. A model deck that
# takes each op-amp apart reads a01, gbw1, vn1, fk1 and so on, else a0, gbw,
# vn and fk for all.

@dataclass(frozen=True)
class Filter:
    osdi: Path
    top: Path
    resistors: Path
    model: Path
    branches: tuple
    each_opamp: bool
    body: bool


FILTERS = {
    2: Filter(osdi=MODELS / "aaf.osdi", top=ROOT / "cells" / "aaf.spice", resistors=BENCHES / "resistors.sp",
              model=BENCHES / "model.sp", branches=("rin", "rdamp", "rfb", "r2"), each_opamp=False,
              body=False),
    4: Filter(osdi=MODELS / "aaf4.osdi", top=ROOT / "cells" / "aaf4.spice", resistors=BENCHES / "resistors4.sp",
              model=BENCHES / "model4.sp", branches=tuple(branch[0] for branch in ladder.BRANCHES),
              each_opamp=True, body=True),
}

# op-amp deck's open-loop gain file, white noise and flicker corner figures for each op-amp cell
OPAMPS = {
    "opamp": ("opamp_open.dat", "vn_nv", "fcorner_khz"),
}


@dataclass
class Opamp:
    a0: float
    gbw_hz: float
    vn: float
    fk: float


def opamp_cells(top):
    """Cell of each integrator's op-amp, xop1 first, as the filter's top places them."""
    cells = {}
    for line in Path(top).read_text().splitlines():
        match = OPAMP_CARD.match(line)
        if match:
            cells[int(match.group(1))] = match.group(2)
    if not cells or sorted(cells) != list(range(1, len(cells) + 1)):
        raise BenchError(f"{top}: op-amps xop1 onwards not found, only {sorted(cells)}")
    unknown = sorted(set(cells.values()) - set(OPAMPS))
    if unknown:
        raise BenchError(f"{top}: the op-amp deck measures no {', '.join(unknown)}")
    return [cells[number] for number in sorted(cells)]


def opamp_model(figures, run, cell):
    """Single-pole gain and input noise of one op-amp cell from the op-amp deck's run."""
    data, white, corner = OPAMPS[cell]
    frequency, (gain,) = wrdata.read(run / data, 1)
    pole = fit.single_pole(frequency, gain)
    return Opamp(a0=pole.a0, gbw_hz=pole.gbw_hz, vn=1e-9 * fit.one(figures, white, "opamp"),
                 fk=1e3 * fit.one(figures, corner, "opamp"))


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


def order(header):
    """Filter order set by the project files that the corner's header includes."""
    header = Path(header)
    if not header.is_file():
        raise BenchError(f"{header}: no such header")
    found = set()
    for line in header.read_text().splitlines():
        match = ORDER.match(line)
        if match:
            found.add(int(match.group(1)))
        match = INCLUDE.match(line)
        if not match:
            continue
        path = Path(match.group(1))
        path = (path if path.is_absolute() else header.parent / path).resolve()
        # only the project's own files set the order
        if ROOT in path.parents:
            found |= {int(hit.group(1)) for hit in map(ORDER.match, inline(path)) if hit}
    if len(found) != 1:
        raise BenchError(f"{header}: the included files set the order {sorted(found) or 'nowhere'}; "
                         "the configuration's [spice] include names benches/aaf.inc or aaf4.inc")
    value = found.pop()
    if value not in FILTERS:
        raise BenchError(f"{header}: no model for order {value}")
    return value


def spiceinit(osdi=FILTERS[2].osdi):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise BenchError(f"no compiled device models in {kit}")
    if not osdi.is_file():
        raise BenchError(f"{osdi.relative_to(ROOT)} is missing; 'make model' compiles it")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in models + [osdi]]
    return "\n".join(lines) + "\n"


def opamp_head(text):
    """The op-amp deck up to its marker, closed, since the model needs no loop gain or start-up."""
    head, found, _ = text.partition(OPAMP_END)
    if not found:
        raise BenchError(f"the op-amp deck has no line '{OPAMP_END}'")
    return head + ".endc\n\n.end\n"


def simulate(name, text, folder, osdi, printed=True):
    """One ngspice run in its own folder; its figures, or an error naming the log."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit(osdi))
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
    circuit = FILTERS[order(header)]
    osdi = circuit.osdi

    # block benches at the corner
    opamp, opamp_run = simulate("opamp", opamp_head(compose(BENCHES / "opamp.sp", header, netlist)), folder, osdi)
    trimcap, _ = simulate("trimcap", compose(BENCHES / "trimcap.sp", header, netlist), folder, osdi)
    network, _ = simulate("resistors", compose(circuit.resistors, header, netlist), folder, osdi)

    cells = opamp_cells(circuit.top)
    fits = {cell: opamp_model(opamp, opamp_run, cell) for cell in sorted(set(cells))}
    if circuit.each_opamp:
        opamps = {str(number): fits[cell] for number, cell in enumerate(cells, 1)}
    elif len(fits) == 1:
        opamps = {"": fits[cells[0]]}
    else:
        raise BenchError(f"{circuit.model.name} takes one op-amp, but the top places {', '.join(fits)}")
    capacitance = fit.trim([fit.one(trimcap, f"c{code}_pf", "trimcap") * 1e-12 for code in range(8)])

    # transistor cutoff after the shared trim search
    transistors, cutoff_run = simulate("cutoff", compose(BENCHES / "cutoff.sp", header, netlist), folder, osdi)
    code = int(fit.one(transistors, "code", "cutoff"))
    if int(fit.one(opamp, "code", "opamp")) != code:
        raise BenchError("the op-amp and cutoff decks picked different codes in the same search")
    _, _, measured = response(cutoff_run / "cutoff.dat")

    # model at that code
    parameters = {
        "code": code,
        "cfixed": capacitance.cfixed, "cbit0": capacitance.cbit0,
        "cbit1": capacitance.cbit1, "cbit2": capacitance.cbit2,
        **{name: 1e3 * fit.one(network, f"{name}_kohm", "resistors") for name in circuit.branches},
        "rsrc": rsrc,
    }
    if circuit.body:
        # the strings' body capacitance, printed in fF per kohm, taken in F per ohm
        parameters["cbody"] = 1e-18 * fit.one(network, "cbody_ff_per_kohm", "resistors")
    for suffix, model in opamps.items():
        parameters |= {f"a0{suffix}": model.a0, f"gbw{suffix}": model.gbw_hz,
                       f"vn{suffix}": model.vn, f"fk{suffix}": model.fk}
    _, model_run = simulate("model", compose(circuit.model, header, netlist, parameters), folder, osdi,
                            printed=False)
    frequency, magnitude, modelled = response(model_run / "model.dat")
    attenuation = modelled.gain_db - gain_at(frequency, magnitude, 2e6)

    # model at every code
    every = {}
    if arguments.every_code:
        for number in range(8):
            _, code_run = simulate(f"model_code{number}",
                                   compose(circuit.model, header, netlist, parameters | {"code": number}),
                                   folder, osdi, printed=False)
            every[number] = response(code_run / "model.dat")[2]

    print(f"code = {code}")
    for suffix, model in opamps.items():
        print(f"a0{suffix}_db = {20 * np.log10(model.a0):.3f}")
        print(f"gbw{suffix}_mhz = {model.gbw_hz / 1e6:.4f}")
        print(f"vn{suffix}_nv = {model.vn * 1e9:.3f}")
        print(f"fk{suffix}_khz = {model.fk / 1e3:.3f}")
    print(f"cfixed_pf = {capacitance.cfixed * 1e12:.4f}")
    print(f"cbit0_pf = {capacitance.cbit0 * 1e12:.4f}")
    print(f"cbit1_pf = {capacitance.cbit1 * 1e12:.4f}")
    print(f"cbit2_pf = {capacitance.cbit2 * 1e12:.4f}")
    print(f"trim_fit_error_pct = {capacitance.worst_error_pct:.4f}")
    for name in circuit.branches:
        print(f"{name}_kohm = {parameters[name] / 1e3:.4f}")
    if circuit.body:
        print(f"cbody_ff_per_kohm = {parameters['cbody'] * 1e18:.4f}")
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
