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


def test_printed_figure_is_read_once():
    text = "code = 3\nvos_mv = -0.25\nNote: done\n"
    assert stats.printed_figure(text, "vos_mv") == -0.25
    with pytest.raises(ValueError, match="0 lines"):
        stats.printed_figure(text, "cmrr_db")
    with pytest.raises(ValueError, match="2 lines"):
        stats.printed_figure(text + "vos_mv = 1\n", "vos_mv")
    with pytest.raises(ValueError, match="not a number"):
        stats.printed_figure("vos_mv = n/a\n", "vos_mv")


def test_corner_spreads_group_samples(tmp_path):
    for corner, values in {"typ": [1.0, 3.0], "slow_cold": [-2.0, -4.0, -6.0]}.items():
        for index, value in enumerate(values, 1):
            folder = tmp_path / f"{corner}_sample_{index}"
            folder.mkdir()
            (folder / "run.log").write_text(f"code = 3\nvos_mv = {value}\n")
    spreads = stats.corner_spreads(tmp_path, "vos_mv")
    assert spreads["typ"].mean == pytest.approx(2.0)
    assert spreads["slow_cold"].count == 3
    assert spreads["slow_cold"].worst == pytest.approx(-4.0 - 3 * 2.0)
