# ==============================================================================
# test_loop.py               Downward gain margin against known loops
# ==============================================================================

import numpy as np
import pytest

from aafmeas import loop, post

FREQUENCY = np.logspace(0, 9, 181)


def three_poles(frequency, gain, pole_hz):
    return gain / (1 + 1j * frequency / pole_hz) ** 3


def test_three_equal_poles():
    # each pole gives 60 deg at sqrt(3) times its frequency, where |T| = gain / 8
    margin = loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 1000.0, 1e4))
    assert margin.gain_db == pytest.approx(20 * np.log10(125), abs=0.05)
    assert margin.frequency_hz == pytest.approx(np.sqrt(3) * 1e4, rel=0.01)
    assert margin.crossover_hz == pytest.approx(np.sqrt(99) * 1e4, rel=0.01)


def test_crossing_above_crossover_is_not_counted():
    # gain 4: unity at 1.44 times the pole, 180 deg only at 1.73 times
    assert loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 4.0, 1e4)) is None


def test_loop_starting_on_negative_axis():
    # an unstable plant under feedback: -K at DC, phase leaving 180 deg upwards
    s = 1j * FREQUENCY / 1e5
    margin = loop.downward_margin(FREQUENCY, -60.0 * (1 + s / 3) / ((1 + s) * (1 + s / 30)))
    assert margin.gain_db == pytest.approx(20 * np.log10(60), abs=0.01)
    assert margin.frequency_hz == 0.0


def crossing_twice(first_db, second_db):
    """A loop meeting the negative axis at 1 kHz and 100 kHz with the given gains."""
    decibels = np.interp(np.log10(FREQUENCY), [0, 3, 5, 7, 9], [first_db, first_db, second_db, -40, -80])
    phase = np.interp(np.log10(FREQUENCY), [0, 2, 4, 6, 7, 9], [-170, -170, -190, -170, -120, -120])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(40.0, 25.0), (25.0, 40.0)])
def test_least_of_two_crossings(first, second):
    margin = loop.downward_margin(FREQUENCY, crossing_twice(first, second))
    assert margin.gain_db == pytest.approx(min(first, second), abs=0.5)


def test_positive_axis_crossing_is_not_counted():
    phase = np.interp(np.log10(FREQUENCY), [0, 4, 9], [10, -10, -120])
    decibels = np.interp(np.log10(FREQUENCY), [0, 4, 9], [60, 40, -40])
    assert loop.downward_margin(FREQUENCY, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))) is None


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="below unity"):
        loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 0.5, 1e4))


def test_loop_never_crossing_unity_fails():
    with pytest.raises(ValueError, match="never falls"):
        loop.downward_margin(FREQUENCY, np.full(FREQUENCY.shape, -100.0 + 0j))


def test_post_prints_both_margins(tmp_path, capsys):
    for index, gain in ((1, 1000.0), (2, 200.0)):
        values = three_poles(FREQUENCY, gain, 1e4)
        (tmp_path / f"cmloop{index}.dat").write_text("".join(
            f"{f:.9e} {v.real:.9e} {f:.9e} {v.imag:.9e}\n" for f, v in zip(FREQUENCY, values)))
    assert post.main(["stability", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gm_down_cm1_db"]) == pytest.approx(20 * np.log10(125), abs=0.05)
    assert float(printed["gm_down_cm2_db"]) == pytest.approx(20 * np.log10(25), abs=0.05)


def test_post_fails_on_missing_loop(tmp_path, capsys):
    assert post.main(["stability", "--dir", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().out


def test_post_fails_on_garbled_loop(tmp_path, capsys):
    (tmp_path / "cmloop1.dat").write_text("1 2 3\nnot numbers\n")
    assert post.main(["stability", "--dir", str(tmp_path)]) == 1
