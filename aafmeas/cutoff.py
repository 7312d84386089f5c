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


def measure(frequency, magnitude, drop_db=3.0):
    """The -3 dB frequency against the lowest-frequency gain, interpolated in dB over log frequency."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.shape != magnitude.shape or frequency.size < 4:
        raise ValueError("frequency and magnitude must be equal vectors of at least 4 points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("magnitude must be positive and finite")

    decibels = 20 * np.log10(magnitude)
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
    share = (decibels[lower] - level) / (decibels[lower] - decibels[upper])
    log_fc = np.log10(frequency[lower]) + share * (np.log10(frequency[upper]) - np.log10(frequency[lower]))
    return Response(fc_hz=10 ** log_fc, gain_db=gain_db, peak_db=peak_db)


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

SHAPE_POINTS = (0.5, 1.0, 2.0)          # multiples of the measured cutoff


def gain_at_db(frequency, magnitude, target_hz):
    """Gain in dB at a frequency inside the sweep, interpolated in dB over log frequency."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise ValueError(f"{target_hz:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(target_hz), np.log10(frequency), 20 * np.log10(magnitude)))


def butterworth_deviation_db(frequency, magnitude, fc_hz, order=4, points=SHAPE_POINTS):
    """Response less that of a Butterworth of the given order and cutoff, in dB, at multiples of fc.

    Both are taken relative to the gain at the first point of the sweep.
    """
    reference = 20 * np.log10(np.asarray(magnitude, float)[0])
    deviations = []
    for multiple in points:
        ideal = -10 * np.log10(1 + multiple ** (2 * order))
        deviations.append(gain_at_db(frequency, magnitude, multiple * fc_hz) - reference - ideal)
    return deviations


def attenuation_db(frequency, magnitude, target_hz):
    """Gain at the first point of the sweep less the gain at target_hz, in dB."""
    return 20 * np.log10(np.asarray(magnitude, float)[0]) - gain_at_db(frequency, magnitude, target_hz)
