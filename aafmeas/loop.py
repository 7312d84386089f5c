# ==============================================================================
# loop.py                    Stability margins of a feedback loop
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
    frequency, loop = _checked(frequency, loop)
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
        where = _log_interpolate(frequency, index, share)
        if where > crossover:
            continue
        gain = decibels[index] + share * (decibels[index + 1] - decibels[index])
        crossings.append((gain, where))

    if not crossings:
        return None
    gain, where = min(crossings)
    return Margin(gain_db=gain, frequency_hz=where, crossover_hz=crossover)


def _log_interpolate(frequency, index, share):
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    return 10 ** (low + share * (high - low))


# ------------------------------------------------------------------------------
# Phase and gain margin
# ------------------------------------------------------------------------------

@dataclass
class Margins:
    crossover_hz: float
    phase_margin_deg: float
    crossings: int
    gain_margin_db: float | None
    gain_margin_hz: float | None


def margins(frequency, loop):
    """Phase margin at the last unity-gain crossing, and the gain margin above it.

    The gain margin is how far the loop gain sits below 0 dB where its phase
    first reaches -180 deg above the crossover; None when it never does within
    the sweep. crossings counts every pass through 0 dB, so a loop with a
    shelf that crosses more than once shows it.
    """
    frequency, loop = _checked(frequency, loop)
    decibels = 20 * np.log10(np.abs(loop))
    if decibels[0] <= 0:
        raise ValueError(f"loop gain is {decibels[0]:.1f} dB at the first point, below unity")
    above = decibels > 0
    passes = np.nonzero(above[:-1] != above[1:])[0]
    falls = [index for index in passes if above[index]]
    if not falls:
        raise ValueError("loop gain never falls to unity")
    if above[-1]:
        raise ValueError("loop gain ends above unity at the top of the sweep")

    last = falls[-1]
    share = decibels[last] / (decibels[last] - decibels[last + 1])
    crossover = _log_interpolate(frequency, last, share)
    offset = np.unwrap(np.angle(-loop))
    margin = np.degrees(offset[last] + share * (offset[last + 1] - offset[last]))
    margin = margin - 360 * np.floor((margin + 180) / 360)

    # Phase from the negative real axis changing sign above the crossover. The
    # search starts in the crossover's own interval, because a steep loop can
    # reach -180 deg within one grid step of it.
    gain_margin = where = None
    wrapped = np.angle(-loop)
    for index in range(last, frequency.size - 1):
        first, second = wrapped[index], wrapped[index + 1]
        if first == 0:
            share = 0.0
        elif first * second < 0 and max(abs(first), abs(second)) <= np.pi / 2:
            share = first / (first - second)
        else:
            continue
        point = _log_interpolate(frequency, index, share)
        if point < crossover:
            continue
        gain_margin = -(decibels[index] + share * (decibels[index + 1] - decibels[index]))
        where = point
        break
    return Margins(crossover_hz=crossover, phase_margin_deg=float(margin), crossings=len(passes),
                   gain_margin_db=None if gain_margin is None else float(gain_margin),
                   gain_margin_hz=where)


def _checked(frequency, loop):
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.shape != loop.shape or frequency.size < 4:
        raise ValueError("frequency and loop gain must be equal vectors of at least 4 points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise ValueError("loop gain must be finite and nonzero")
    return frequency, loop
