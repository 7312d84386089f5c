# ==============================================================================
# stats.py                   Offset statistics over mismatch samples
# ==============================================================================

from dataclasses import dataclass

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
