# ==============================================================================
# fit.py                     Model parameters from block bench figures
# ==============================================================================

import re
from dataclasses import dataclass

import numpy as np

# gain band of the single-pole fit, between a0 / BAND and BAND
BAND = 10.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class FitError(ValueError):
    pass


def figures(text, source="log"):
    """Every 'name = number' line of a bench log, each name with the values printed under it."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise FitError(f"{source}: no 'name = number' line")
    return found


def one(found, name, source="log"):
    """The single value of a figure; a missing, repeated or non-finite one is an error."""
    values = found.get(name)
    if not values:
        raise FitError(f"{source}: figure {name} is missing")
    if len(values) > 1 and not np.allclose(values, values[0], rtol=1e-9, atol=0):
        raise FitError(f"{source}: figure {name} printed {len(values)} times with unequal values {values}")
    if not np.isfinite(values[0]):
        raise FitError(f"{source}: figure {name} is {values[0]}")
    return values[0]


def worst(values, key=abs):
    """The value farthest out by key, whatever its place in the list."""
    values = list(values)
    if not values:
        raise FitError("no values to pick a worst from")
    return max(values, key=key)


@dataclass
class SinglePole:
    a0: float
    gbw_hz: float
    points: int


def single_pole(frequency, magnitude):
    """DC gain and gain-bandwidth of A(s) = a0 / (1 + s a0 / (2 pi gbw)) from |A| on a rising grid.

    a0 is the gain at the lowest frequency, which must lie well below the pole. Each point whose gain
    lies between a0 / BAND and BAND gives gbw = a0 f / sqrt((a0 / |A|)^2 - 1), and the median of those
    keeps higher poles near unity gain from pulling the figure.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 4:
        raise FitError("frequency and gain must be equal vectors of at least 4 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise FitError("frequency and gain must be finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be positive and rising")
    if np.any(magnitude <= 0):
        raise FitError("gain must be positive")

    a0 = magnitude[0]
    if a0 <= BAND * BAND:
        raise FitError(f"low-frequency gain {a0:.3g} is too small for a single-pole fit")
    if magnitude[1] < a0 / np.sqrt(1.01):
        raise FitError("the gain already falls between the first two points, so the grid starts above the pole")

    band = (magnitude < a0 / BAND) & (magnitude > BAND)
    if np.count_nonzero(band) < 3:
        raise FitError(f"fewer than 3 points with a gain between {a0 / BAND:.3g} and {BAND}")
    estimates = a0 * frequency[band] / np.sqrt((a0 / magnitude[band]) ** 2 - 1)
    return SinglePole(a0=float(a0), gbw_hz=float(np.median(estimates)), points=int(band.sum()))


@dataclass
class Trim:
    cfixed: float
    cbit0: float
    cbit1: float
    cbit2: float
    worst_error_pct: float

    def capacitance(self, code):
        return self.cfixed + (code & 1) * self.cbit0 + (code >> 1 & 1) * self.cbit1 + (code >> 2 & 1) * self.cbit2


def trim(capacitance):
    """C(code) = cfixed + b0 cbit0 + b1 cbit1 + b2 cbit2 by least squares over the eight codes.

    A bit that adds nothing fits a weight near zero and is kept, so that a trim fault reaches the model.
    """
    capacitance = np.asarray(capacitance, float)
    if capacitance.shape != (8,):
        raise FitError(f"need the capacitance at each of the 8 codes, got {capacitance.size}")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise FitError("every capacitance must be positive and finite")

    codes = np.arange(8)
    design = np.column_stack([np.ones(8), codes & 1, codes >> 1 & 1, codes >> 2 & 1])
    solution, *_ = np.linalg.lstsq(design, capacitance, rcond=None)

    # a dead bit fits a weight of rounding size and either sign, which the model would refuse
    solution[np.abs(solution) < 1e-9 * capacitance.max()] = 0.0
    fitted = Trim(*[float(value) for value in solution], worst_error_pct=0.0)
    errors = [100 * (fitted.capacitance(code) - capacitance[code]) / capacitance[code] for code in codes]
    fitted.worst_error_pct = float(worst(errors))
    return fitted
