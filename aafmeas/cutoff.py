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
