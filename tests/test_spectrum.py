# ==============================================================================
# test_spectrum.py           THD and tone gains of known signals
# ==============================================================================

import numpy as np
import pytest

from aafmeas import spectrum


def record(periods, frequency, points=200, settle=0.3):
    """A record that starts part-way into a period, so the whole-period cut is exercised."""
    return np.linspace(0, (periods + settle) / frequency, int((periods + settle) * points) + 1)


def test_pure_sine_has_no_distortion():
    time = record(4, 20e3)
    assert spectrum.thd_dbc(time, 0.4 * np.sin(2 * np.pi * 20e3 * time), 20e3) < -100


def test_third_harmonic_at_minus_60_dbc():
    time = record(4, 20e3)
    signal = 0.4 * np.sin(2 * np.pi * 20e3 * time) + 0.4e-3 * np.sin(2 * np.pi * 60e3 * time)
    assert spectrum.thd_dbc(time, signal, 20e3) == pytest.approx(-60.0, abs=0.1)


def test_harmonics_add_in_power():
    time = record(4, 20e3)
    signal = (np.sin(2 * np.pi * 20e3 * time) + 0.01 * np.sin(2 * np.pi * 40e3 * time)
              + 0.01 * np.cos(2 * np.pi * 100e3 * time) + 0.05)
    assert spectrum.thd_dbc(time, signal, 20e3) == pytest.approx(20 * np.log10(0.01 * np.sqrt(2)), abs=0.1)


def test_tone_gains_of_two_tones():
    time = record(3, 20e3, points=2000)
    source = 0.1 * np.sin(2 * np.pi * 20e3 * time) + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    output = 0.1 * np.sin(2 * np.pi * 20e3 * time - 0.1) + 0.005 * np.sin(2 * np.pi * 1e6 * time - 2.0)
    assert spectrum.tone_gain_db(time, source, output, 20e3, 20e3) == pytest.approx(0.0, abs=0.01)
    assert spectrum.tone_gain_db(time, source, output, 1e6, 20e3) == pytest.approx(-26.02, abs=0.05)
    assert spectrum.tone_gain_db(time, output, source, 1e6, 20e3) == pytest.approx(26.02, abs=0.05)


def test_tone_off_the_grid_fails():
    time = record(3, 20e3)
    with pytest.raises(ValueError, match="multiple"):
        spectrum.tone_gain_db(time, time, time, 1.01e6, 20e3)


def test_short_or_coarse_record_fails():
    with pytest.raises(ValueError, match="whole period"):
        time = np.linspace(0, 0.5 / 20e3, 50)
        spectrum.thd_dbc(time, np.sin(2 * np.pi * 20e3 * time), 20e3)
    with pytest.raises(ValueError, match="coarse"):
        time = np.linspace(0, 4 / 20e3, 20)
        spectrum.thd_dbc(time, np.sin(2 * np.pi * 20e3 * time), 20e3)
