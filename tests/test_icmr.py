# ==============================================================================
# test_icmr.py               Input common-mode range edge detection
# ==============================================================================

import numpy as np
import pytest

from aafmeas import icmr

TONE = 100e3
TIME = np.arange(0, 400e-6, 20e-9)


def ramp_record(direction=1.0, cm_fail_at=None, gain_fail_at=None):
    """A 0.6 V start, 1 mV/us ramp after 20 us, and a tone passed at unity gain."""
    cm_in = 0.6 + direction * np.clip(TIME - 20e-6, 0, None) * 1e3
    tone = 0.1 * np.sin(2 * np.pi * TONE * TIME)
    cm_out = cm_in.copy()
    vout = tone.copy()
    if cm_fail_at is not None:
        cm_out = np.where(direction * (cm_in - cm_fail_at) > 0, 0.0, cm_out)
    if gain_fail_at is not None:
        vout = np.where(direction * (cm_in - gain_fail_at) > 0, 0.5 * tone, vout)
    return TIME, cm_in, cm_out, tone, vout


def test_output_latching_sets_high_edge():
    found = icmr.edge(*ramp_record(cm_fail_at=0.83), TONE)
    assert found.reached
    assert found.common_mode_v == pytest.approx(0.83, abs=0.012)


def test_gain_loss_sets_low_edge():
    found = icmr.edge(*ramp_record(direction=-1.0, gain_fail_at=0.34), TONE)
    assert found.reached
    assert found.common_mode_v == pytest.approx(0.34, abs=0.012)


@pytest.mark.parametrize("cm_at, gain_at, expected", [(0.8, 0.9, 0.8), (0.9, 0.8, 0.8)])
def test_first_failure_wins(cm_at, gain_at, expected):
    found = icmr.edge(*ramp_record(cm_fail_at=cm_at, gain_fail_at=gain_at), TONE)
    assert found.common_mode_v == pytest.approx(expected, abs=0.012)


def test_end_of_ramp_is_not_an_edge():
    found = icmr.edge(*ramp_record(), TONE)
    assert not found.reached
    assert 0.95 < found.common_mode_v < 0.98


def test_dead_reference_fails():
    time, cm_in, _, tone, vout = ramp_record()
    with pytest.raises(ValueError, match="reference period"):
        icmr.edge(time, cm_in, np.zeros_like(cm_in), tone, vout, TONE)


def test_missing_tone_fails():
    time, cm_in, cm_out, _, vout = ramp_record()
    with pytest.raises(ValueError, match="input tone"):
        icmr.edge(time, cm_in, cm_out, np.zeros_like(cm_in), vout, TONE)


def test_short_record_fails():
    with pytest.raises(ValueError, match="fewer than two"):
        icmr.edge(TIME[:100], *[np.zeros(100)] * 4, TONE)
