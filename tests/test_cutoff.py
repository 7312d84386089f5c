# ==============================================================================
# test_cutoff.py             Cutoff measurement against known responses
# ==============================================================================

import numpy as np
import pytest

from aafmeas import cutoff


def second_order(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    return np.abs(gain / (s * s + s / q + 1))


FREQUENCY = np.logspace(3, 7, 81)


def test_butterworth_cutoff_is_f0():
    response = cutoff.measure(FREQUENCY, second_order(FREQUENCY, 250e3, 1 / np.sqrt(2)))
    assert response.fc_hz == pytest.approx(250e3, rel=0.005)
    assert response.peak_db < 0.01
    assert response.flat


def test_cutoff_follows_f0():
    low = cutoff.measure(FREQUENCY, second_order(FREQUENCY, 125e3, 1 / np.sqrt(2)))
    high = cutoff.measure(FREQUENCY, second_order(FREQUENCY, 500e3, 1 / np.sqrt(2)))
    assert low.fc_hz == pytest.approx(125e3, rel=0.005)
    assert high.fc_hz == pytest.approx(500e3, rel=0.005)


def test_first_order_cutoff():
    magnitude = 1 / np.abs(1 + 1j * FREQUENCY / 100e3)
    assert cutoff.measure(FREQUENCY, magnitude).fc_hz == pytest.approx(100e3, rel=0.005)


def test_q_of_one_is_not_flat():
    # Q = 1 centred so that its -3 dB point lands at 250 kHz: 1.25 dB of peaking
    response = cutoff.measure(FREQUENCY, second_order(FREQUENCY, 196.5e3, 1.0))
    assert response.fc_hz == pytest.approx(250e3, rel=0.01)
    assert response.peak_db == pytest.approx(1.25, abs=0.05)
    assert not response.flat


def test_gain_error_is_not_flat():
    response = cutoff.measure(FREQUENCY, second_order(FREQUENCY, 250e3, 1 / np.sqrt(2), gain=0.5))
    assert response.gain_db == pytest.approx(-6.02, abs=0.01)
    assert response.fc_hz == pytest.approx(250e3, rel=0.005)
    assert not response.flat


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never falls"):
        cutoff.measure(FREQUENCY, np.ones_like(FREQUENCY))


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        cutoff.measure(FREQUENCY[::-1], second_order(FREQUENCY, 250e3, 0.7))
    with pytest.raises(ValueError):
        cutoff.measure(FREQUENCY, np.full_like(FREQUENCY, np.nan))
    with pytest.raises(ValueError):
        cutoff.measure(FREQUENCY[:3], FREQUENCY[:3])
