# ==============================================================================
# test_fit.py                Model parameter fits against known answers
# ==============================================================================

import numpy as np
import pytest

from aafmeas import fit

FREQUENCY = np.logspace(1, 9, 161)


def single_pole(a0, gbw):
    return np.abs(a0 / (1 + 1j * FREQUENCY * a0 / gbw))


# ------------------------------------------------------------------------------
# Single-pole op-amp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a0, gbw", [(1000, 13e6), (300, 10e6), (5000, 25e6)])
def test_single_pole_is_found(a0, gbw):
    pole = fit.single_pole(FREQUENCY, single_pole(a0, gbw))
    assert pole.gbw_hz == pytest.approx(gbw, rel=0.01)
    assert pole.a0 == pytest.approx(a0, rel=0.01)


def test_second_pole_above_unity_gain_barely_moves_gbw():
    magnitude = single_pole(1000, 13e6) / np.abs(1 + 1j * FREQUENCY / 60e6)
    assert fit.single_pole(FREQUENCY, magnitude).gbw_hz == pytest.approx(13e6, rel=0.03)


def test_grid_above_the_pole_fails():
    frequency = np.logspace(5, 9, 81)
    magnitude = np.abs(1000 / (1 + 1j * frequency * 1000 / 13e6))
    with pytest.raises(fit.FitError, match="above the pole"):
        fit.single_pole(frequency, magnitude)


def test_low_gain_fails():
    with pytest.raises(fit.FitError, match="too small"):
        fit.single_pole(FREQUENCY, single_pole(50, 1e6))


@pytest.mark.parametrize("frequency, magnitude", [
    (FREQUENCY[:3], single_pole(1000, 13e6)[:3]),
    (FREQUENCY[::-1], single_pole(1000, 13e6)),
    (FREQUENCY, -single_pole(1000, 13e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, single_pole(1000, 13e6))),
])
def test_garbled_gain_fails(frequency, magnitude):
    with pytest.raises(fit.FitError):
        fit.single_pole(frequency, magnitude)


# ------------------------------------------------------------------------------
# Trim capacitance
# ------------------------------------------------------------------------------

UNIT = 0.5294e-12


def test_binary_trim_is_exact():
    capacitance = [UNIT * (14 + code) for code in range(8)]
    trim = fit.trim(capacitance)
    assert trim.cfixed == pytest.approx(14 * UNIT, rel=1e-9)
    assert (trim.cbit0, trim.cbit1, trim.cbit2) == pytest.approx((UNIT, 2 * UNIT, 4 * UNIT), rel=1e-9)
    assert abs(trim.worst_error_pct) < 1e-9
    assert trim.capacitance(5) == pytest.approx(19 * UNIT, rel=1e-9)


def test_trim_reports_its_worst_code_either_way():
    capacitance = np.array([UNIT * (14 + code) for code in range(8)])
    up = capacitance.copy()
    up[7] *= 1.01
    down = capacitance.copy()
    down[0] *= 0.99
    assert fit.trim(up).worst_error_pct < 0
    assert fit.trim(down).worst_error_pct > 0
    assert abs(fit.trim(up).worst_error_pct) > 0.2
    assert abs(fit.trim(down).worst_error_pct) > 0.2


def test_dead_trim_bit_reaches_the_model():
    capacitance = [UNIT * (14 + (code & 3)) for code in range(8)]
    trim = fit.trim(capacitance)
    assert trim.cbit2 == 0.0
    assert trim.capacitance(7) == pytest.approx(trim.capacitance(3), rel=1e-9)


@pytest.mark.parametrize("capacitance", [[UNIT] * 7, [UNIT] * 7 + [float("nan")], [UNIT] * 7 + [-UNIT]])
def test_garbled_trim_fails(capacitance):
    with pytest.raises(fit.FitError):
        fit.trim(capacitance)


# ------------------------------------------------------------------------------
# Worst value and printed figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.5, -1.5, 1.0], [1.0, -1.5, 0.5], [-1.5, 1.0, 0.5]])
def test_worst_is_the_farthest_in_any_order(values):
    assert fit.worst(values) == -1.5


def test_worst_of_nothing_fails():
    with pytest.raises(fit.FitError):
        fit.worst([])


def test_figures_are_read():
    text = "Note: a line\ncode = 3\nfc_search            =  2.51e+05\nvn_nv = 15.4\n"
    found = fit.figures(text)
    assert fit.one(found, "code") == 3
    assert fit.one(found, "fc_search") == pytest.approx(2.51e5)


def test_missing_figure_names_itself():
    with pytest.raises(fit.FitError, match="vn_nv is missing"):
        fit.one(fit.figures("code = 3\n"), "vn_nv", "opamp")


def test_unequal_repeats_fail():
    with pytest.raises(fit.FitError, match="unequal"):
        fit.one(fit.figures("code = 3\ncode = 4\n"), "code")


def test_log_without_figures_fails():
    with pytest.raises(fit.FitError, match="no 'name = number'"):
        fit.figures("Error: measure fc out of interval\nvn_nv = \n", "opamp")
