# ==============================================================================
# stats.py                   Offset statistics over mismatch samples
# ==============================================================================

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def worst(self):
        """The 3-sigma bound that lies farther from zero, with its sign."""
        return self.low if abs(self.low) > abs(self.high) else self.high


def spread(values):
    values = np.asarray(list(values), float)
    if values.size < 2:
        raise ValueError(f"{values.size} samples, at least 2 are needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a finite number")
    return Spread(count=values.size, mean=float(values.mean()), sigma=float(values.std(ddof=1)))


def printed_figure(text, name):
    """The value a testbench printed as `name = number`; a missing or repeated figure fails."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines print {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"{name} = {values[0]!r} is not a number") from None


def corner_spreads(folder, name):
    """Spread of one printed figure over the mismatch samples of each corner of a bench's run folder."""
    samples = {}
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        samples.setdefault(corner, []).append(printed_figure(log.read_text(errors="replace"), name))
    if not samples:
        raise ValueError(f"{folder}: no sample run folders")
    return {corner: spread(values) for corner, values in samples.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aafmeas.stats")
    parser.add_argument("folder", help="a bench's run folder, such as build/signoff/aaf/spec/offset")
    parser.add_argument("--figure", default="vos_mv")
    arguments = parser.parse_args(argv)
    print(f"{'corner':<12}{'samples':>8}{'mean':>10}{'sigma':>10}{'-3 sigma':>10}{'+3 sigma':>10}")
    for corner, result in corner_spreads(arguments.folder, arguments.figure).items():
        print(f"{corner:<12}{result.count:>8}{result.mean:>10.3f}{result.sigma:>10.3f}"
              f"{result.low:>10.3f}{result.high:>10.3f}")


if __name__ == "__main__":
    main()
