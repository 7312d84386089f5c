# ==============================================================================
# test_cutoff.py             Cutoff measurement against known responses
# ==============================================================================

import numpy as np
import pytest

from aafmeas import cutoff, post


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


# ------------------------------------------------------------------------------
# Cutoff on the bench's grid
# ------------------------------------------------------------------------------

# ac dec 40 1k 10meg
BENCH_GRID = np.logspace(3, 7, 161)

# pole pairs of the fourth-order Butterworth
LOW_Q = 1 / (2 * np.cos(np.pi / 8))
HIGH_Q = 1 / (2 * np.cos(3 * np.pi / 8))


def butterworth(frequency, f0, order, high_q=HIGH_Q):
    s = 1j * frequency / f0
    if order == 2:
        return np.abs(1 / (s * s + np.sqrt(2) * s + 1))
    return np.abs(1 / ((s * s + s / LOW_Q + 1) * (s * s + s / high_q + 1)))


def minus_3_db(f0, order):
    """Where a Butterworth with half-power frequency f0 falls exactly 3.000 dB."""
    return f0 * (10 ** 0.3 - 1) ** (1 / (2 * order))


@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("f0", [235e3, 243.1e3, 250e3, 251.7e3, 258.8e3, 265e3])
def test_fine_cutoff_on_bench_grid(order, f0):
    response = cutoff.measure(BENCH_GRID, butterworth(BENCH_GRID, f0, order))
    assert response.fc_hz == pytest.approx(minus_3_db(f0, order), rel=1e-4)


def test_fine_cutoff_between_every_grid_pair():
    # one grid step is 5.9 % wide, so 60 cutoffs step the crossing through it
    for f0 in np.geomspace(250e3, 250e3 * 10 ** 0.025, 60):
        fc = cutoff.measure(BENCH_GRID, butterworth(BENCH_GRID, f0, 4)).fc_hz
        assert fc == pytest.approx(minus_3_db(f0, 4), abs=20)


def test_cutoff_garbled_sweep_fails():
    magnitude = butterworth(BENCH_GRID, 250e3, 4)
    falling = BENCH_GRID.copy()
    falling[80], falling[81] = falling[81], falling[80]
    with pytest.raises(ValueError, match="rising"):
        cutoff.measure(falling, magnitude)
    holding = BENCH_GRID.copy()
    holding[81] = holding[80]
    with pytest.raises(ValueError, match="rising"):
        cutoff.measure(holding, magnitude)
    missing = BENCH_GRID.copy()
    missing[40] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cutoff.measure(missing, magnitude)
    with pytest.raises(ValueError, match="4 points"):
        cutoff.measure(BENCH_GRID[:3], magnitude[:3])
    with pytest.raises(ValueError, match="equal vectors"):
        cutoff.measure(BENCH_GRID, magnitude[:-1])


# ------------------------------------------------------------------------------
# Fourth-order shape
# ------------------------------------------------------------------------------

def shape(magnitude):
    return cutoff.butterworth_shape(BENCH_GRID, magnitude, cutoff.measure(BENCH_GRID, magnitude).fc_hz)


@pytest.mark.parametrize("f0", [235e3, 243.1e3, 250e3, 258.8e3, 265e3])
def test_exact_butterworth_has_no_shape_error(f0):
    assert abs(shape(butterworth(BENCH_GRID, f0, 4)).deviation_db) < 0.01


def test_raised_q_fails_the_shape_row():
    found = shape(butterworth(BENCH_GRID, 250e3, 4, high_q=1.1 * HIGH_Q))
    assert not -0.3 <= found.deviation_db <= 0.3
    assert found.at_fc == pytest.approx(2.0, rel=0.01)


def bumped(first_db, second_db):
    """Exact response with dB bumps at 0.2 and 0.5 fc, each 0.05 decade wide and far from fc."""
    fc = minus_3_db(250e3, 4)
    bumps = sum(height * np.exp(-0.5 * (np.log10(BENCH_GRID / (multiple * fc)) / 0.05) ** 2)
                for height, multiple in ((first_db, 0.2), (second_db, 0.5)))
    return butterworth(BENCH_GRID, 250e3, 4) * 10 ** (bumps / 20)


@pytest.mark.parametrize("first_db, second_db, worst_db, at_fc", [
    (0.4, -0.2, 0.4, 0.2), (-0.2, 0.4, 0.4, 0.5), (-0.4, 0.2, -0.4, 0.2), (0.2, -0.4, -0.4, 0.5)])
def test_shape_keeps_the_larger_deviation_with_its_sign(first_db, second_db, worst_db, at_fc):
    found = shape(bumped(first_db, second_db))
    assert found.deviation_db == pytest.approx(worst_db, abs=0.01)
    assert found.at_fc == pytest.approx(at_fc, rel=0.02)


def test_shape_reads_relative_to_the_first_point():
    found = shape(0.5 * bumped(0.4, -0.2))
    assert found.deviation_db == pytest.approx(0.4, abs=0.01)


def test_shape_garbled_sweep_fails():
    magnitude = butterworth(BENCH_GRID, 250e3, 4)
    with pytest.raises(ValueError, match="rising"):
        cutoff.butterworth_shape(BENCH_GRID[::-1], magnitude, 250e3)
    missing = magnitude.copy()
    missing[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cutoff.butterworth_shape(BENCH_GRID, missing, 250e3)
    with pytest.raises(ValueError, match="4 points"):
        cutoff.butterworth_shape(BENCH_GRID[:3], magnitude[:3], 250e3)
    with pytest.raises(ValueError, match="positive frequency"):
        cutoff.butterworth_shape(BENCH_GRID, magnitude, float("nan"))
    with pytest.raises(ValueError, match="outside the sweep"):
        cutoff.butterworth_shape(BENCH_GRID, magnitude, 6e6)


def test_post_prints_the_shape_for_order_4(tmp_path, capsys):
    magnitude = butterworth(BENCH_GRID, 250e3, 4, high_q=1.1 * HIGH_Q)
    (tmp_path / "cutoff.dat").write_text("".join(f"{x:.9e} {y:.9e}\n" for x, y in zip(BENCH_GRID, magnitude)))
    assert post.main(["cutoff", "--order", "4", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["shape_db"]) == pytest.approx(shape(magnitude).deviation_db, abs=1e-4)
    assert 0.1 <= float(printed["shape_at_fc"]) <= 2.0
    assert not any(name.startswith("dev_") for name in printed)
