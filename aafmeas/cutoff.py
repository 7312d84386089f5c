# ==============================================================================
# cutoff.py                  Cutoff, passband gain and peaking
# ==============================================================================

from dataclasses import dataclass

import numpy as np

# Flatness window for a maximally flat response
GAIN_WINDOW_DB = 0.3
PEAK_WINDOW_DB = 0.3


@dataclass
class Response:
    fc_hz: float
    gain_db: float
    peak_db: float

    @property
    def flat(self):
        return abs(self.gain_db) <= GAIN_WINDOW_DB and self.peak_db < PEAK_WINDOW_DB


def validated(frequency, magnitude):
    """Log frequency and gain in dB of a sweep, refused when garbled."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 4:
        raise ValueError("frequency and magnitude must be equal vectors of at least 4 points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive, finite and rising")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("magnitude must be positive and finite")
    return np.log10(frequency), 20 * np.log10(magnitude)


def curve_db(log_frequency, decibels, targets):
    """Gain in dB at log frequencies inside the sweep, on the cubic through the four grid points around each.

    The first and last intervals take the four points at their end of the sweep.
    """
    targets = np.atleast_1d(np.asarray(targets, float))
    if np.any(targets < log_frequency[0]) or np.any(targets > log_frequency[-1]):
        raise ValueError("a frequency to read lies outside the sweep")
    interval = np.searchsorted(log_frequency, targets, side="right") - 1
    start = np.clip(interval - 1, 0, log_frequency.size - 4)
    nodes = log_frequency[start[:, None] + np.arange(4)]
    values = decibels[start[:, None] + np.arange(4)]

    # Lagrange form
    read = np.zeros_like(targets)
    for j in range(4):
        weight = np.ones_like(targets)
        for k in range(4):
            if k != j:
                weight *= (targets - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
        read += weight * values[:, j]
    return read


def measure(frequency, magnitude, drop_db=3.0):
    """The -3 dB frequency against the lowest-frequency gain, read on the cubic curve of dB over log frequency."""
    log_frequency, decibels = validated(frequency, magnitude)
    gain_db = decibels[0]
    peak_db = max(decibels.max() - gain_db, 0.0)
    level = gain_db - drop_db

    # first fall through the level above the peak, so a peaked response is read past its hump
    start = int(np.argmax(decibels))
    below = np.nonzero(decibels[start:] < level)[0]
    if below.size == 0:
        raise ValueError(f"the response never falls {drop_db} dB below its low-frequency gain")
    upper = start + below[0]
    if upper == 0:
        raise ValueError("the response is already below the level at its first point")
    lower = upper - 1

    # crossing on the curve, which passes through both grid points
    left, right = log_frequency[lower], log_frequency[upper]
    for _ in range(60):
        middle = 0.5 * (left + right)
        if curve_db(log_frequency, decibels, middle)[0] >= level:
            left = middle
        else:
            right = middle
    return Response(fc_hz=10 ** (0.5 * (left + right)), gain_db=gain_db, peak_db=peak_db)


# ------------------------------------------------------------------------------
# Second-order fit
# ------------------------------------------------------------------------------

FIT_BAND_HZ = (1e3, 1e6)
FIT_TOLERANCE = 0.1                     # largest relative magnitude error of the fit


@dataclass
class SecondOrder:
    f0_hz: float
    q: float
    gain: float


def fit_second_order(frequency, magnitude, band=FIT_BAND_HZ):
    """f0, Q and DC gain of K / (s^2/w0^2 + s/(w0 Q) + 1) fitted to a magnitude response.

    1/|H|^2 = a0 + a1 f^2 + a2 f^4 is linear in a0, a1 and a2, so the fit is
    one least-squares solve, weighted to relative error over the band.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.shape != magnitude.shape:
        raise ValueError("frequency and magnitude must be equal vectors")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("magnitude must be positive and finite")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 points between {band[0]:g} and {band[1]:g} Hz")
    if frequency[inside].max() < 0.9 * band[1] or frequency[inside].min() > 1.1 * band[0]:
        raise ValueError(f"the response does not span {band[0]:g} to {band[1]:g} Hz")

    squared = (frequency[inside] / band[1]) ** 2
    target = magnitude[inside] ** -2
    basis = np.column_stack([np.ones_like(squared), squared, squared ** 2]) / target[:, None]
    (a0, a1, a2), *_ = np.linalg.lstsq(basis, np.ones_like(squared), rcond=None)
    if a0 <= 0 or a2 <= 0:
        raise ValueError("the response is not of a second-order low-pass")
    damping = a1 / np.sqrt(a0 * a2) + 2
    if damping <= 0:
        raise ValueError("the fitted damping is negative, the response is not of a second-order low-pass")

    # A response of another shape can still give positive terms, so the fit
    # must also follow the magnitude.
    fitted = (basis * target[:, None]) @ (a0, a1, a2)
    worst = np.max(np.abs(np.sqrt(target / fitted) - 1))
    if worst > FIT_TOLERANCE:
        raise ValueError(f"a second-order low-pass misses the response by {100 * worst:.1f} % in the band")
    return SecondOrder(f0_hz=band[1] * (a0 / a2) ** 0.25, q=float(1 / np.sqrt(damping)),
                       gain=float(1 / np.sqrt(a0)))


# ------------------------------------------------------------------------------
# Fourth-order shape
# ------------------------------------------------------------------------------

SHAPE_BAND = (0.1, 2.0)                 # multiples of the measured cutoff
SHAPE_DENSITY = 1000                    # points a decade read on the curve


@dataclass
class Shape:
    deviation_db: float
    at_fc: float


def gain_at_db(frequency, magnitude, target_hz):
    """Gain in dB at a frequency inside the sweep, interpolated in dB over log frequency."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise ValueError(f"{target_hz:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(target_hz), np.log10(frequency), 20 * np.log10(magnitude)))


def butterworth_shape(frequency, magnitude, fc_hz, order=4, band=SHAPE_BAND, drop_db=3.0):
    """Largest deviation, with its sign, of the response from a Butterworth of the given order and cutoff.

    The response is read on the curve of measure() over the band and taken
    relative to the gain at the first point of the sweep. at_fc is the
    frequency of the worst deviation over fc_hz.
    """
    log_frequency, decibels = validated(frequency, magnitude)
    if not np.isfinite(fc_hz) or fc_hz <= 0:
        raise ValueError(f"the cutoff {fc_hz!r} Hz is not a positive frequency")
    low, high = np.log10(band[0] * fc_hz), np.log10(band[1] * fc_hz)
    if low < log_frequency[0] or high > log_frequency[-1]:
        raise ValueError(f"{band[0]:g} to {band[1]:g} times {fc_hz:g} Hz lies outside the sweep "
                         f"{10 ** log_frequency[0]:g} to {10 ** log_frequency[-1]:g} Hz")

    targets = np.linspace(low, high, int(np.ceil((high - low) * SHAPE_DENSITY)) + 1)
    ratio = 10 ** targets / fc_hz

    # The Butterworth is scaled to fall drop_db at fc_hz, as measure() reads it,
    # rather than 3.01 dB, which would add 0.02 dB at 2 fc.
    ideal = -10 * np.log10(1 + (10 ** (drop_db / 10) - 1) * ratio ** (2 * order))
    deviation = curve_db(log_frequency, decibels, targets) - decibels[0] - ideal
    worst = int(np.argmax(np.abs(deviation)))
    return Shape(deviation_db=float(deviation[worst]), at_fc=float(ratio[worst]))


def attenuation_db(frequency, magnitude, target_hz):
    """Gain at the first point of the sweep less the gain at target_hz, in dB."""
    return 20 * np.log10(np.asarray(magnitude, float)[0]) - gain_at_db(frequency, magnitude, target_hz)
