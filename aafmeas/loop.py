# ==============================================================================
# loop.py                    Downward gain margin of a feedback loop
# ==============================================================================

from dataclasses import dataclass

import numpy as np

# A loop whose phase sits this close to 180 deg at its first point starts on
# the negative real axis, which is a crossing at DC.
DC_PHASE_DEG = 1.0


@dataclass
class Margin:
    gain_db: float
    frequency_hz: float
    crossover_hz: float


def downward_margin(frequency, loop):
    """How far the loop gain can fall before the loop turns unstable.

    The margin is the least |loop| where its Nyquist plot meets the negative
    real axis below the unity-gain crossover. None when it never does, so the
    loop has no lower gain bound.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.shape != loop.shape or frequency.size < 4:
        raise ValueError("frequency and loop gain must be equal vectors of at least 4 points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise ValueError("loop gain must be finite and nonzero")

    decibels = 20 * np.log10(np.abs(loop))
    if decibels[0] <= 0:
        raise ValueError(f"loop gain is {decibels[0]:.1f} dB at the first point, below unity")
    below = np.nonzero(decibels <= 0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to unity")
    upper = below[0]
    share = decibels[upper - 1] / (decibels[upper - 1] - decibels[upper])
    crossover = _log_interpolate(frequency, upper - 1, share)

    crossings = []
    if abs(np.degrees(np.angle(-loop[0]))) < DC_PHASE_DEG:
        crossings.append((decibels[0], 0.0))

    # The phase from the negative real axis changes sign there; it is smooth
    # in log frequency, so it sets the share for the gain as well.
    offset = np.angle(-loop)
    for index in range(upper):
        first, second = offset[index], offset[index + 1]
        if first * second > 0 or first == 0 or max(abs(first), abs(second)) > np.pi / 2:
            continue
        share = first / (first - second)
        gain = decibels[index] + share * (decibels[index + 1] - decibels[index])
        crossings.append((gain, _log_interpolate(frequency, index, share)))

    if not crossings:
        return None
    gain, where = min(crossings)
    return Margin(gain_db=gain, frequency_hz=where, crossover_hz=crossover)


def _log_interpolate(frequency, index, share):
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    return 10 ** (low + share * (high - low))
