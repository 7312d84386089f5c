# ==============================================================================
# test_stats.py              Offset spread over mismatch samples
# ==============================================================================

import numpy as np
import pytest

from aafmeas import stats


def test_mean_and_sigma():
    spread = stats.spread([1.0, 2.0, 3.0, 4.0])
    assert spread.mean == pytest.approx(2.5)
    assert spread.sigma == pytest.approx(np.std([1, 2, 3, 4], ddof=1))


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_bound_keeps_its_side(sign):
    spread = stats.spread([sign * value for value in (1.0, 1.5, 2.0, 2.5)])
    assert spread.worst == pytest.approx(sign * (1.75 + 3 * np.std([1, 1.5, 2, 2.5], ddof=1)))


def test_too_few_or_bad_samples_fail():
    with pytest.raises(ValueError):
        stats.spread([1.0])
    with pytest.raises(ValueError):
        stats.spread([1.0, float("nan")])
