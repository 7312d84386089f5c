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


# ------------------------------------------------------------------------------
# Second-order fit
# ------------------------------------------------------------------------------

def test_fit_finds_butterworth():
    fitted = cutoff.fit_second_order(FREQUENCY, second_order(FREQUENCY, 250e3, 1 / np.sqrt(2)))
    assert fitted.f0_hz == pytest.approx(250e3, rel=1e-4)
    assert fitted.q == pytest.approx(0.7071, rel=1e-4)
    assert fitted.gain == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("f0, q, gain", [(244.2e3, 0.735, 1.0), (300e3, 0.5, 0.5), (125e3, 1.414, 2.0)])
def test_fit_recovers_each_parameter(f0, q, gain):
    fitted = cutoff.fit_second_order(FREQUENCY, second_order(FREQUENCY, f0, q, gain))
    assert fitted.f0_hz == pytest.approx(f0, rel=1e-4)
    assert fitted.q == pytest.approx(q, rel=1e-4)
    assert fitted.gain == pytest.approx(gain, rel=1e-4)


def test_fit_uses_only_the_band():
    # a far pole at 5 MHz barely moves the fit from 1 kHz to 1 MHz
    magnitude = second_order(FREQUENCY, 250e3, 1 / np.sqrt(2)) / np.abs(1 + 1j * FREQUENCY / 5e6)
    fitted = cutoff.fit_second_order(FREQUENCY, magnitude)
    assert fitted.q == pytest.approx(0.7071, rel=0.03)


def test_fit_refuses_a_short_sweep():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(ValueError, match="span"):
        cutoff.fit_second_order(frequency, second_order(frequency, 250e3, 0.7071))


def test_fit_refuses_a_high_pass():
    s = 2j * np.pi * FREQUENCY / (2 * np.pi * 250e3)
    with pytest.raises(ValueError):
        cutoff.fit_second_order(FREQUENCY, np.abs(s * s / (s * s + s / 0.7071 + 1)))


def test_fit_refuses_garbled_magnitude():
    magnitude = second_order(FREQUENCY, 250e3, 0.7071)
    magnitude[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cutoff.fit_second_order(FREQUENCY, magnitude)
